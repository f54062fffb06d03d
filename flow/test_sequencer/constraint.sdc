# Test sequencer constraints
current_design test_sequencer

set clk_period 31.25
set io_delay [expr {$clk_period * 0.2}]

# Clock from the tester, 32 MHz
create_clock -name clk -period $clk_period [get_ports clk]

# Judge every path with 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs as the chip's pin buffers do
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Time the inputs against CLK
# TEST_EN, STROBE, TSEL and the comparators' CMP_HI and CMP_LO have no phase to CLK, and
# each meets a two-flop synchroniser. The input delay bounds the wire from the pin to the
# first stage, and the second stage resolves a sample taken near the edge.
# The tester releases RST_N while TEST_EN is low. Until TEST_EN has passed its synchroniser
# every output stays low and every register is reloaded each cycle, so a release near an
# edge costs at most one cycle. RST_N is timed in the same way.
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]

# Time the outputs against CLK
# TEST_BIAS and MUX_SEL drive the bias and test-mux gates, and the tester reads the
# results 5 CLK periods after a strobe. The load stands for the gate inputs and the route.
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]
