source /opt/signoff/sdc.tcl

# tester clock, 10 MHz
create_clock -name tst_clk -period 100 [get_ports tst_clk]
set_clock_uncertainty -setup 0.2 [get_clocks tst_clk]
set_clock_uncertainty -hold 0.05 [get_clocks tst_clk]
set_clock_transition 0.5 [get_clocks tst_clk]

set tester_inputs [get_ports {tst_rst_n tst_din tst_load}]
set enables [all_outputs]

# tester pads, and the gates of the analog blocks
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 $enables

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the tester moves its inputs on the falling edge, and the analog blocks take the
# enables with microsecond ramps
set outside [at_mean_arrival tst_clk]
set_input_delay {*}$outside -max 50 $tester_inputs
set_input_delay {*}$outside -min 0 $tester_inputs
set_output_delay {*}$outside -max 50 $enables
set_output_delay {*}$outside -min 0 $enables
