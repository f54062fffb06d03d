current_design test_sequencer
create_clock -name clk -period 31.2500 [get_ports {clk}]
set_input_delay 6.2500 -clock [get_clocks {clk}] -add_delay [get_ports {strobe}]
