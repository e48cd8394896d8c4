* datasheet constants
.param trim_target={4.90m}
