name = "demo"
include = "tests/cases/spec_table/limits.toml"

[[cell]]
name = "drawn_col"
layout = "build/drawn_col.gds"
parasitics = "c"

[[bench]]
name = "leakage"
deck = "tests/cases/spec_table/macro.sp"

[[bench]]
name = "snm"
deck = "tests/cases/spec_table/cell.sp"

[[spec]]
name = "skew"
figure = "leakage.skew_ps"
min = -40
max = 40
unit = "ps"
