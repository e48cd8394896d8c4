* datasheet constants
.param trim_target=1e999
