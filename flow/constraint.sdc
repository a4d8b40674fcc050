# SAR controller constraints
current_design sq_ctrl

set period 76.9
set clock_port [get_ports clk]
set decision_inputs [get_ports {outp outn}]

# Clock
create_clock -name ck -period $period $clock_port
set_clock_uncertainty 0.2 [get_clocks ck]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The latch outputs move only after the falling edge, which comes 33 to 44 ns after the
# rising one, and settle within 5 ns of it, so they arrive between 33 and 50 ns.
set_input_delay -clock ck -max 50.0 $decision_inputs
set_input_delay -clock ck -min 33.0 $decision_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $decision_inputs

# The DAC drivers must see r and g within 3 ns of the edge, so allow 2.5 ns here and
# leave 0.5 ns for the kit buffer behind each output.
set_output_delay -clock ck -max [expr {$period - 2.5}] [all_outputs]
set_output_delay -clock ck -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# rst_n only clears the two-flop synchroniser, whose second stage absorbs a release
# that misses the first stage's recovery time.
set_false_path -from [get_ports rst_n]
