* datasheet constants
.param trim_target=0x10
