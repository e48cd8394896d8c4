include = "tests/cases/rows/limits_nofigure.toml"

[library]
cells = ["lna_core"]

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[spec]]
name = "trim_target"
about = "Supply current | trim target, low side"
figure = "supply.target_error_pct"
min = -1
max = 1
unit = "%"

[[spec]]
name = "core_supply"
about = "Supply current | trim target, high side"
figure = "supply.target_error_pct"  # same figure, another row
min = -5
max = 1
unit = "%"

[[fault]]
name = "bias_bits_reversed"
fails = "spec:trim_target"
