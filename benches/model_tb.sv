// wold-tx model harness
//
// Run with +sweep=STEP_DB for a single tone from the table's first row to its last
// in steps of STEP_DB of available power, or with +two_tone=AMPLITUDE for one period
// of two tones 1 MHz either side of the carrier, each of that peak amplitude at RFIN.
// measure/model_run.py reads the lines that it prints.
`timescale 1ns / 1ps

module model_tb #(
    parameter TABLE_FILE = "table.txt",
    parameter real GAIN_OFFSET_DB = 0.0,
    parameter real COMPRESSION_OFFSET_DB = 0.0
);

  localparam real Pi = 3.141592653589793;
  localparam real SettleNs = 400.0;
  localparam real EnableNs = 100.0;
  localparam real QuietNs = 200.0;
  localparam real StepNs = 1.0;
  localparam real PeriodNs = 1000.0;   // 1 MHz tone offset
  localparam int Samples = 256;

  // Pins
  real rfin_i = 0.0, rfin_q = 0.0, rfout_i, rfout_q, atest;
  real vdd_pa = 2.5, vdda = 2.5, vddd = 1.8, iref = 20e-6;
  real vth_hi = 0.95, vth_lo = 0.2;
  logic pd = 1'b1, test_en = 1'b0, clk = 1'b0, rst_n = 1'b0, strobe = 1'b0;
  logic [1:0] tsel = 2'd0;
  logic test_pass, test_fail, test_done;

  wold_tx_model #(
      .TABLE_FILE(TABLE_FILE),
      .SETTLE_NS(SettleNs),
      .GAIN_OFFSET_DB(GAIN_OFFSET_DB),
      .COMPRESSION_OFFSET_DB(COMPRESSION_OFFSET_DB)
  ) dut (.*);

  always #15.625 clk = ~clk;

  real first_input, last_input, output_on, step_db, amplitude, ratio, angle;
  int steps;

  initial begin
    // Drive the first row with PD high
    #EnableNs;
    first_input = dut.input_peak[0];
    last_input = dut.input_peak[dut.rows-1];
    $display("table %0d %.9e %.9e", dut.rows, first_input, last_input);
    rst_n = 1'b1;
    rfin_i = first_input;
    #StepNs;
    if (rfout_i != 0.0 || rfout_q != 0.0) $fatal(1, "model_tb: output %g V in power-down", rfout_i);

    // Lower PD and wait for the bias
    pd = 1'b0;
    #(SettleNs - StepNs);
    if (rfout_i != 0.0 || rfout_q != 0.0) $fatal(1, "model_tb: output before the bias has settled");
    #(2.0 * StepNs);
    output_on = rfout_i;

    // Show that the output holds over a quiet stretch
    #QuietNs;
    if (output_on == 0.0 || rfout_i != output_on) $fatal(1, "model_tb: output does not hold after the settle time");
    $display("bias %.3f %.3f %.3f", (SettleNs - StepNs) / 1000.0, (SettleNs + StepNs) / 1000.0, QuietNs / 1000.0);

    // Step a single tone across the table
    if ($value$plusargs("sweep=%f", step_db)) begin
      if (!(step_db > 0.0)) $fatal(1, "model_tb: sweep step must be positive");
      ratio = 10.0 ** (step_db / 20.0);
      steps = int'($floor($ln(last_input / first_input) / $ln(ratio))) + 1;
      for (int step = 0; step < steps; step++) begin
        rfin_i = first_input * ratio ** step;
        rfin_q = 0.0;
        #StepNs;
        $display("sweep %.9e %.9e %.9e", rfin_i, rfout_i, rfout_q);
      end
    end

    // Sample one period of two tones, A (e^-jwt + e^+jwt)
    if ($value$plusargs("two_tone=%f", amplitude)) begin
      for (int sample = 0; sample < Samples; sample++) begin
        angle = 2.0 * Pi * sample / Samples;
        rfin_i = amplitude * ($cos(-angle) + $cos(angle));
        rfin_q = amplitude * ($sin(-angle) + $sin(angle));
        #(PeriodNs / Samples);
        $display("two_tone %.9e %.9e", rfout_i, rfout_q);
      end
    end

    $display("done");
    $finish(0);
  end

endmodule
