* datasheet constants
* .param trim_target=4.90m
.param supply_max=12m
