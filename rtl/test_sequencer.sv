// Test sequencer
`timescale 1ns / 1ps

module test_sequencer #(
    parameter int SETTLE_CYCLES = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       strobe,
    input  logic [1:0] tsel,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    output logic       test_bias,
    output logic [3:0] mux_sel,
    output logic       test_pass,
    output logic       test_fail,
    output logic       test_done
);

  localparam int CountBits = $clog2(SETTLE_CYCLES + 1);

  // Synchronise asynchronous inputs
  logic [1:0] enable_sync;
  logic [2:0] strobe_sync;
  logic [1:0] high_sync, low_sync;
  logic [1:0] select_sync [2];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_sync <= '0;
      strobe_sync <= '0;
      high_sync   <= '0;
      low_sync    <= '0;
      select_sync[0] <= '0;
      select_sync[1] <= '0;
    end else begin
      enable_sync <= {enable_sync[0], test_en};
      strobe_sync <= {strobe_sync[1:0], strobe};
      high_sync   <= {high_sync[0], cmp_hi};
      low_sync    <= {low_sync[0], cmp_lo};
      select_sync[0] <= tsel;
      select_sync[1] <= select_sync[0];
    end
  end

  logic enabled, strobe_rise, in_window;
  assign enabled     = enable_sync[1];
  assign strobe_rise = strobe_sync[1] & ~strobe_sync[2];
  assign in_window   = low_sync[1] & ~high_sync[1];

  // Count the bias settle time
  logic [CountBits-1:0] settle_count;
  logic armed;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settle_count <= '0;
      armed <= 1'b0;
    end else if (!enabled) begin
      settle_count <= '0;
      armed <= 1'b0;
    end else if (!armed) begin
      settle_count <= settle_count + 1'b1;
      armed <= (settle_count == CountBits'(SETTLE_CYCLES - 1));
    end
  end

  // Latch the result of each strobe
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_done <= 1'b0;
      test_fail <= 1'b0;
    end else if (!enabled) begin
      test_done <= 1'b0;
      test_fail <= 1'b0;
    end else if (armed && strobe_rise) begin
      test_done <= 1'b1;
      test_fail <= test_fail | ~in_window;
    end
  end

  assign test_pass = test_done & ~test_fail;

  // Request bias while a test runs
  assign test_bias = enabled;

  // Open every gate for a few cycles after a new selection
  // The gap lets the mux's ATEST discharge act, so a low DET or REP is not held up
  // by charge left on the pad from VG2.
  localparam int GapCycles = 4;
  logic [1:0] selected;
  logic [$clog2(GapCycles + 1)-1:0] gap_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      selected  <= '0;
      gap_count <= '0;
    end else if (!enabled || select_sync[1] != selected) begin
      selected  <= select_sync[1];
      gap_count <= GapCycles[$clog2(GapCycles + 1)-1:0];
    end else if (gap_count != 0) begin
      gap_count <= gap_count - 1'b1;
    end
  end

  // Decode the test mux select
  always_comb begin
    mux_sel = '0;
    if (enabled && gap_count == 0) mux_sel[selected] = 1'b1;
  end

endmodule
