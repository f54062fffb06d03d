current_design test_sequencer
create_clock -name clk -period 31.2500 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 6.2500 -clock [get_clocks {clk}] -add_delay [get_ports {strobe}]
set_output_delay 6.2500 -clock [get_clocks {clk}] -add_delay [get_ports {test_done}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
