* datasheet constants
.param trim_target=
