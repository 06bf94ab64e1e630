# lm_trim: 10 MHz bench clock from the tester, ports against the mean clock arrival
# at the registers (after the tree; '-clock clk' before it), 5 % derates.

current_design lm_trim

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5 % on-chip variation on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The tester and the analog blocks drive through a buffer; every output sees 20 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Tester inputs change from 0 to 30 ns after the clock edge.
set tester_inputs [get_ports {rst_n trim load code_in[*]}]
set_input_delay {*}$outside -max 30.0 $tester_inputs
set_input_delay {*}$outside -min 0.0 $tester_inputs

# stop comes from the comparator, which answers a new trial code within half a clock;
# it may move as soon as code moves.
set_input_delay {*}$outside -max [expr {$period / 2}] [get_ports stop]
set_input_delay {*}$outside -min 0.0 [get_ports stop]

# The tester strobes code, done and settle 30 ns before the next edge, and needs no hold.
# settle is the inverse of rst_n, so it follows the tester's own input.
set_output_delay {*}$outside -max 30.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
