* datasheet constants
.param trim_target=5.20m
