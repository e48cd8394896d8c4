* datasheet constants
.PARAM gain_min=12 TRIM_TARGET=4.4e-3
