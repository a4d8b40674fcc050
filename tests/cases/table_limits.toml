# Rows for the datasheet table tests: two corners, one row of each limit kind
kind = "models"
kit = "sky130"

[models]
no_liberty = "a test configuration"

[[corner]]
name = "tt"
process = "tt"
params = {vref = 1.2, vcm = 0.6}

[[corner]]
name = "ss_cold"
process = "ss"

[[spec]]
name = "cin"
figure = "array_bench.cin_ff"
max = 250
unit = "fF"
about = "Input capacitance | both phases"

[[spec]]
name = "sfdr"
figure = "plain_bench.sfdr_db"
min = 66
unit = "dB"
about = "SFDR"

[[spec]]
name = "offset"
figure = "array_bench.offset_lsb"
min = -6
max = 6
unit = "LSB"
corners = ["tt"]
about = "Offset"

[[spec]]
name = "dnl"
figure = "model.dnl_lsb"
max = 0.6
unit = "LSB"
stretch = true
about = "DNL"

[[spec]]
name = "ctrl_bench"
figure = "ctrl_bench.failures"
max = 0
corners = ["tt"]
about = "Controller bench"

[[spec]]
name = "ctrl_violations"
figure = "ctrl_flow.violations"
max = 0
corners = ["tt"]
about = "Routing violations"
