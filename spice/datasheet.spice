* datasheet constants
* trim target: supply current at tt with mid codes (bias 8, tank 4)
.param trim_target=4.95m
