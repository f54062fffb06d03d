// wold-tx reset test
//
// The model and its sequencer power up with every logic pin unknown. RST_N falls first
// with the clock stopped, then the clock runs with RST_N still low, and last the tester
// gives the pins their idle levels and releases RST_N. After each step the test counts
// the outputs that are unknown: TEST_PASS, TEST_FAIL and TEST_DONE by $isunknown, and
// RFOUT and ATEST when they are not a number. It also counts the sequencer's TEST_BIAS
// and mux selects, because the model turns an unknown select into an open gate and
// 0 V on ATEST, which would hide it. The test ends with
//   reset test: N unknown outputs
// and measure/logic_bench.py runs it on the sequencer's RTL and on its gate netlist.
`timescale 1ns / 1ps

module reset_tb #(
    parameter TABLE_FILE = "wold_tx_table.txt"
);

  localparam real Period = 31.25;
  localparam int TimeoutPeriods = 1000;

  // Pins, with no initial value on any logic pin
  real rfin_i = 0.05, rfin_q = 0.02, rfout_i, rfout_q, atest;
  real vdd_pa = 2.5, vdda = 2.5, vddd = 1.8, iref = 20e-6;
  real vth_hi = 0.8, vth_lo = 0.4;
  logic pd, test_en, clk, rst_n, strobe;
  logic [1:0] tsel;
  logic test_pass, test_fail, test_done;

  wold_tx_model #(.TABLE_FILE(TABLE_FILE)) dut (.*);

  // Clock, low from its first start
  bit clock_running = 1'b0;

  always begin
    #(Period / 2);
    if (clock_running) clk = (clk === 1'b0) ? 1'b1 : 1'b0;
  end

  // Time-out by a fixed count of clock periods
  initial begin : watchdog
    repeat (TimeoutPeriods) #(Period);
    $fatal(1, "reset test: time-out after %0d clock periods", TimeoutPeriods);
  end

  // Count the unknown outputs
  // Icarus 13 gives 1 for $isunknown of a concatenation, so each signal is asked alone.
  int unknown_outputs = 0;

  function automatic int unknown_logic(input string name, input logic value);
    if (!$isunknown(value)) return 0;
    $display("unknown: %s is %b", name, value);
    return 1;
  endfunction

  function automatic int unknown_real(input string name, input real value);
    if (value == value) return 0;
    $display("unknown: %s is not a number", name);
    return 1;
  endfunction

  function automatic int count_unknown();
    int count;
    count = unknown_logic("TEST_PASS", test_pass) + unknown_logic("TEST_FAIL", test_fail) +
            unknown_logic("TEST_DONE", test_done) + unknown_real("RFOUT I", rfout_i) +
            unknown_real("RFOUT Q", rfout_q) + unknown_real("ATEST", atest) +
            unknown_logic("TEST_BIAS", dut.test_bias);
    for (int select = 0; select < 4; select++)
      count += unknown_logic($sformatf("mux select %0d", select), dut.mux_sel[select]);
    return count;
  endfunction

  // Count and print one step's unknown outputs
  task automatic after_reset(input string step);
    int count;
    count = count_unknown();
    unknown_outputs += count;
    $display("%s: %0d unknown outputs", step, count);
  endtask

  int at_power_up;

  initial begin
    // Show that the outputs start unknown
    #10;
    at_power_up = count_unknown();
    $display("power-up: %0d unknown outputs before reset", at_power_up);
    if (at_power_up == 0) $fatal(1, "reset test: every output is known before reset, so the test shows nothing");

    // Reset with the clock stopped at an unknown level and every other pin unknown
    rst_n = 1'b0;
    #(2 * Period);
    after_reset("reset with the clock stopped");

    // Run the clock with RST_N low and the other pins still unknown
    clock_running = 1'b1;
    #(8 * Period);
    after_reset("reset with the clock running");

    // Give the pins their idle levels and release RST_N between two edges
    pd = 1'b1;
    test_en = 1'b0;
    strobe = 1'b0;
    tsel = 2'd0;
    #(2 * Period);
    @(negedge clk);
    rst_n = 1'b1;
    #(8 * Period);
    after_reset("after the release of RST_N");

    $display("reset test: %0d unknown outputs", unknown_outputs);
    $finish(0);
  end

endmodule
