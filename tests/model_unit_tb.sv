// Model unit bench
`timescale 1ns / 1ps

module model_unit_tb #(
    parameter TABLE_FILE = "tests/cases/rapp_table.txt"
);

  localparam real Period = 31.25;
  localparam real SettleNs = 400.0;
  localparam real RepV = 0.35;
  localparam real Vg1V = 1.02;
  localparam real Vg2V = 1.97;

  real rfin_i = 0.0, rfin_q = 0.0, rfout_i, rfout_q, atest;
  real vdd_pa = 2.5, vdda = 2.5, vddd = 1.8, iref = 20e-6;
  real vth_hi = 0.95, vth_lo = 0.2;
  logic pd = 1'b1, test_en = 1'b0, clk = 1'b0, rst_n = 1'b0, strobe = 1'b0;
  logic [1:0] tsel = 2'd0;
  logic test_pass, test_fail, test_done;
  int failures = 0;
  real det;

  wold_tx_model #(
      .TABLE_FILE(TABLE_FILE),
      .SETTLE_NS(SettleNs),
      .REP_V(RepV),
      .VG1_V(Vg1V),
      .VG2_V(Vg2V)
  ) dut (.*);

  bit clock_running = 1'b1;

  always #(Period / 2) if (clock_running) clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (condition) $display("ok: %s", what);
    else begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  function automatic bit output_off();
    return rfout_i == 0.0 && rfout_q == 0.0;
  endfunction

  function automatic bit near(input real value, input real target);
    return value > target - 1e-9 && value < target + 1e-9;
  endfunction

  // Strobe for three periods and wait the result-valid time
  task automatic strobe_once();
    strobe = 1'b1;
    #(3 * Period);
    strobe = 1'b0;
    #(3 * Period);
  endtask

  // Select a TSEL and wait out the gap
  task automatic select(input logic [1:0] value);
    tsel = value;
    #(4 * Period);
    check(atest == 0.0, $sformatf("ATEST open in the gap after TSEL %0d", value));
    #(6 * Period);
  endtask

  initial begin
    // Power-down with a drive
    #10 rst_n = 1'b1;
    rfin_i = 0.05;
    rfin_q = 0.02;
    #1000;
    check(output_off() && atest == 0.0, "no output or ATEST in power-down");

    // Missing reference and missing VDDA
    iref = 5e-6;
    pd = 1'b0;
    #1000;
    check(output_off(), "no output with IREF below 10 uA");
    iref = 20e-6;
    vdda = 0.0;
    #1000;
    check(output_off(), "no output without VDDA");

    // Settle from the rising supply
    vdda = 2.5;
    #(SettleNs - 1);
    check(output_off(), "off until the settle time");
    #2;
    check(!output_off(), "on after the settle time");

    // Restart the settle time after a PD pulse
    pd = 1'b1;
    #1;
    check(output_off(), "off at once when PD rises");
    #50 pd = 1'b0;
    #(SettleNs - 1);
    check(output_off(), "off until the settle time after a PD pulse");
    #2;
    check(!output_off(), "on after the settle time after a PD pulse");

    // Test mode with PD high
    pd = 1'b1;
    #1;
    test_en = 1'b1;
    #(40 * Period);
    check(!output_off(), "TEST_EN turns the bias on");
    select(2'd1);
    check(near(atest, RepV), "ATEST reads REP");
    select(2'd2);
    check(near(atest, Vg1V), "ATEST reads VG1");
    select(2'd3);
    check(near(atest, Vg2V), "ATEST reads VG2");
    select(2'd0);
    check(atest > RepV, "ATEST reads DET above REP with drive");

    // Print the output beyond both ends of the table
    rfin_q = 0.0;
    rfin_i = 0.5 * dut.input_peak[0];
    #10 $display("end %.9e %.9e %.9e", rfin_i, rfout_i, rfout_q);
    rfin_i = 2.0 * dut.input_peak[dut.rows-1];
    #10 $display("end %.9e %.9e %.9e", rfin_i, rfout_i, rfout_q);

    // Print DET against the output amplitude
    for (int step = 0; step < 6; step++) begin
      rfin_i = 0.02 * 1.6 ** step;
      rfin_q = -0.5 * rfin_i;
      #10;
      $display("det %.9e %.9e", $sqrt(rfout_i * rfout_i + rfout_q * rfout_q), atest);
    end

    // Pass inside the window, fail below it
    det = atest;
    vth_lo = det - 0.02;
    vth_hi = det + 0.02;
    strobe_once();
    check(test_done && test_pass && !test_fail, "pass with DET inside the window");
    vth_lo = det + 0.01;
    strobe_once();
    check(test_fail && !test_pass, "fail with DET below the window");

    // Stop CLK with TEST_BIAS high, then lower TEST_EN
    clock_running = 1'b0;
    #(2 * Period);
    check(dut.test_bias === 1'b1 && !output_off(), "stage on with CLK stopped and TEST_BIAS high");
    test_en = 1'b0;
    #1;
    check(dut.test_bias === 1'b1 && output_off(), "TEST_EN turns the stage off with CLK stopped");
    clock_running = 1'b1;
    test_en = 1'b1;
    #(40 * Period);

    // Leave test mode
    test_en = 1'b0;
    #(4 * Period);
    check(output_off() && !test_done && !test_fail, "off and cleared when TEST_EN falls");

    $display("model unit bench: %0d failures", failures);
    $finish(0);
  end

endmodule
