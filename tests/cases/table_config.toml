# Benches for the datasheet table tests
include = "tests/cases/table_limits.toml"

[library]
cells = ["sq_cdac", "sq_comparator"]

[[cell]]
name = "sq_cdac"
layout = "build/layout/sq_cdac.gds"

[[bench]]
name = "array_bench"
deck = "tests/cases/table_deck_array.sp"

[[bench]]
name = "plain_bench"
deck = "tests/cases/table_deck_plain.sp"

[[bench]]
name = "command_bench"
command = "tclsh benches/none.tcl"
cell = ["sq_cdac", "sq_comparator"]

[[spec]]
name = "own_row"
figure = "command_bench.residue_lsb"
max = 0.25
unit = "LSB"
about = "Own row from a command bench"
