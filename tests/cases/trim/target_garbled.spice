* datasheet constants
.param trim_target=4.9x
