current_design sq_ctrl
create_clock -name ck -period 76.9000 [get_ports {clk}]
set_clock_uncertainty 0.2000 ck
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_false_path -from [get_ports {rst_n}]
