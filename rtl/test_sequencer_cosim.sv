// Sequencer wrapper for d_cosim
`timescale 1ns / 1ps

// Pack the ports into one vector each, because co-simulation maps pins by position.
module test_sequencer_cosim (
    input  wire [7:0] pins_in,
    output wire [7:0] pins_out
);

  test_sequencer sequencer (
      .clk      (pins_in[0]),
      .rst_n    (pins_in[1]),
      .test_en  (pins_in[2]),
      .strobe   (pins_in[3]),
      .tsel     (pins_in[5:4]),
      .cmp_hi   (pins_in[6]),
      .cmp_lo   (pins_in[7]),
      .test_bias(pins_out[0]),
      .mux_sel  (pins_out[4:1]),
      .test_pass(pins_out[5]),
      .test_fail(pins_out[6]),
      .test_done(pins_out[7])
  );

endmodule
