* datasheet constants
.param trim_target=4.90m
.param trim_target=5.00m
