* datasheet constants
* trim target: supply current at tt with mid codes (bias 8, tank 4)
.param trim_target=4.95m
* supply current at tt with bias code 3, as the wake bench writes it
.param supply_bias3=4.245m
