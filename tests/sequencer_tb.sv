// Sequencer unit bench
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real Period = 31.25;

  logic rst_n;
  logic clk = 1'b0, test_en = 1'b0, strobe = 1'b0;
  logic [1:0] tsel = 2'd0;
  logic cmp_hi = 1'b0, cmp_lo = 1'b1;
  logic test_bias, test_pass, test_fail, test_done;
  logic [3:0] mux_sel;
  int failures = 0;
  bit clock_running = 1'b0;

  test_sequencer dut (.*);

  always #(Period / 2) if (clock_running) clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (condition) $display("ok: %s", what);
    else begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  // Strobe for the minimum three periods, then wait the result-valid time
  task automatic strobe_once();
    strobe = 1'b1;
    #(3 * Period);
    strobe = 1'b0;
    #(2 * Period);
  endtask

  initial begin
    // Reset with the clock stopped, from unknown power-up state
    #1 rst_n = 1'b0;
    #4;
    check(test_bias === 1'b0 && test_done === 1'b0 && test_fail === 1'b0, "reset needs no clock");
    rst_n = 1'b1;
    clock_running = 1'b1;
    #(4 * Period);
    check(mux_sel === 4'b0000, "mux open while idle");

    // Start a test and strobe during the settle count
    test_en = 1'b1;
    #(4 * Period);
    check(test_bias === 1'b1, "bias requested");
    tsel = 2'd1;
    #(3 * Period);
    check(mux_sel === 4'b0000, "gap after a new selection");
    #(4 * Period);
    check(mux_sel === 4'b0010, "REP selected");
    strobe_once();
    check(test_done === 1'b0, "strobe during settle ignored");

    // Pass inside the window
    #(32 * Period);
    strobe_once();
    check(test_done === 1'b1 && test_pass === 1'b1, "pass inside the window");

    // Fail above the window, and stay failed
    cmp_hi = 1'b1;
    strobe_once();
    check(test_fail === 1'b1 && test_pass === 1'b0, "fail above the window");
    cmp_hi = 1'b0;
    strobe_once();
    check(test_fail === 1'b1, "fail is sticky");

    // Clear when TEST_EN falls
    test_en = 1'b0;
    #(4 * Period);
    check(!test_done && !test_fail && !test_pass && !test_bias, "cleared when TEST_EN falls");

    // Fail below the window
    test_en = 1'b1;
    #(40 * Period);
    cmp_lo = 1'b0;
    strobe_once();
    check(test_fail === 1'b1, "fail below the window");
    tsel = 2'd3;
    #(8 * Period);
    check(mux_sel === 4'b1000, "VG2 selected");
    test_en = 1'b0;
    #(4 * Period);

    $display("sequencer bench: %0d failures", failures);
    $finish;
  end

endmodule
