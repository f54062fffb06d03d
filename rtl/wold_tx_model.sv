// wold-tx real-number model
//
// RF is the complex envelope at 2.44 GHz in peak volts. RFIN carries the incident
// wave from a 50 ohm source and RFOUT the fundamental across the 50 ohm load. Gain
// and AM-PM come from a table of the whole transmitter at one corner, written by
// the transistor sweep.
//
// The model leaves out the following, so you must not use it to judge them:
//   memory in the bias network and matches, so IMD3 at a 2 MHz tone spacing
//   comes from the static AM-AM and AM-PM alone
//   supply dependence within the rated range, and temperature (the table is per corner)
//   harmonics, noise, the package and the input and output match outside 2.44 GHz
//   the detector's hold time constant and ripple, and the comparators' delay, offset
//   and hysteresis
//   the shape of the bias start-up, which is a step after SETTLE_NS
//   the logic's dependence on VDDD, since the sequencer runs as its RTL whatever the rail
`timescale 1ns / 1ps

// TABLE_FILE is untyped because Icarus 13 cannot pass a parent's parameter into a
// string parameter. Give it a string literal or an untyped parameter.
module wold_tx_model #(
    parameter TABLE_FILE = "wold_tx_table.txt",
    parameter real SETTLE_NS = 400.0,             // extracted bias settles in 0.383 us at ss_hot
    parameter real GAIN_OFFSET_DB = 0.0,          // negative for a part short on gain
    parameter real COMPRESSION_OFFSET_DB = 0.0,   // positive for a part that compresses earlier
    parameter real DETECTOR_SLOPE = 0.0536,       // U of the detector law, V
    parameter real DETECTOR_COUPLING = 0.447,     // k of the detector law
    parameter real REP_V = 0.35,                  // replica follower, no drive
    parameter real VG1_V = 1.02,                  // bias start bench, extracted, tt
    parameter real VG2_V = 1.97,                  // bias start bench, extracted, tt
    parameter real IREF_MIN = 10e-6,              // half the 20 uA reference
    parameter real ANALOG_RAIL_MIN = 1.5,         // VDD_PA and VDDA present
    parameter real LOGIC_RAIL_MIN = 1.0           // VDDD present
) (
    input  real        rfin_i,
    input  real        rfin_q,
    output real        rfout_i,
    output real        rfout_q,
    input  real        vdd_pa,
    input  real        vdda,
    input  real        vddd,
    input  real        iref,
    input  logic       pd,
    input  logic       test_en,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       strobe,
    input  logic [1:0] tsel,
    input  real        vth_hi,
    input  real        vth_lo,
    output real        atest,
    output logic       test_pass,
    output logic       test_fail,
    output logic       test_done
);

  localparam real Pi = 3.141592653589793;
  localparam real GainScale = 10.0 ** (GAIN_OFFSET_DB / 20.0);
  localparam real CompressionScale = 10.0 ** (COMPRESSION_OFFSET_DB / 20.0);

  // Table columns, with the gain of each row
  real input_peak[$], output_peak[$], phase_rad[$], gain[$];
  int rows = 0;
  bit table_ready = 1'b0;

  // Read the table
  // Each line is read whole, so that a row with a missing number fails on its own line
  // instead of borrowing the next line's first number as $fscanf would.
  initial begin : read_table
    int file, fields, line_number;
    string line, word, rest;
    real input_v, output_v, phase_deg;

    file = $fopen(TABLE_FILE, "r");
    if (file == 0) $fatal(1, "wold_tx_model: cannot open table %s", TABLE_FILE);
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;

      // Skip blank and comment lines
      if ($sscanf(line, "%s", word) != 1) continue;
      if (word[0] == "#") continue;

      // Take three numbers and nothing else
      fields = $sscanf(line, "%f %f %f %s", input_v, output_v, phase_deg, rest);
      if (fields == 4)
        $fatal(1, "wold_tx_model: %s line %0d has text after three numbers: %s", TABLE_FILE, line_number, rest);
      if (fields != 3)
        $fatal(1, "wold_tx_model: %s line %0d is not three numbers: %s", TABLE_FILE, line_number, line);
      if (!(input_v > 0.0) || !(output_v > 0.0))
        $fatal(1, "wold_tx_model: %s line %0d needs positive amplitudes", TABLE_FILE, line_number);
      if (rows > 0 && !(input_v > input_peak[rows-1]))
        $fatal(1, "wold_tx_model: %s line %0d does not rise in input amplitude", TABLE_FILE, line_number);

      input_peak.push_back(input_v);
      output_peak.push_back(output_v);
      phase_rad.push_back(phase_deg * Pi / 180.0);
      gain.push_back(output_v / input_v);
      rows++;
    end
    $fclose(file);

    if (rows < 2) $fatal(1, "wold_tx_model: %s holds %0d rows, at least 2 are needed", TABLE_FILE, rows);
    table_ready = 1'b1;
  end

  // Find the row below an amplitude inside the table
  function automatic int row_below(input real amplitude);
    int row = 0;
    while (input_peak[row+1] < amplitude) row++;
    return row;
  endfunction

  // Gain against amplitude
  // Below the first row the gain is the first row's, and beyond the last row the
  // output amplitude is the last row's.
  function automatic real table_gain(input real amplitude);
    int row;
    real fraction;
    if (amplitude <= input_peak[0]) return gain[0];
    if (amplitude >= input_peak[rows-1]) return output_peak[rows-1] / amplitude;
    row = row_below(amplitude);
    fraction = (amplitude - input_peak[row]) / (input_peak[row+1] - input_peak[row]);
    return gain[row] + fraction * (gain[row+1] - gain[row]);
  endfunction

  // Phase against amplitude, held at the ends
  function automatic real table_phase(input real amplitude);
    int row;
    real fraction;
    if (amplitude <= input_peak[0]) return phase_rad[0];
    if (amplitude >= input_peak[rows-1]) return phase_rad[rows-1];
    row = row_below(amplitude);
    fraction = (amplitude - input_peak[row]) / (input_peak[row+1] - input_peak[row]);
    return phase_rad[row] + fraction * (phase_rad[row+1] - phase_rad[row]);
  endfunction

  // ln I0(x), by its power series or its large-argument expansion
  function automatic real log_bessel_i0(input real x);
    real term, sum;
    if (x > 50.0) return x - 0.5 * $ln(2.0 * Pi * x) + $ln(1.0 + 1.0 / (8.0 * x) + 9.0 / (128.0 * x * x));
    term = 1.0;
    sum = 1.0;
    for (int k = 1; term > 1e-17 * sum; k++) begin
      term = term * (x / (2.0 * k)) ** 2;
      sum = sum + term;
    end
    return $ln(sum);
  endfunction

  // Sequencer
  logic cmp_hi, cmp_lo;
  logic test_bias;
  logic [3:0] mux_sel;

  test_sequencer sequencer (
      .clk, .rst_n, .test_en, .strobe, .tsel, .cmp_hi, .cmp_lo,
      .test_bias, .mux_sel, .test_pass, .test_fail, .test_done
  );

  // Enable the bias
  // The bias block's own gate takes the raw TEST_EN pin beside TEST_BIAS, so a
  // falling TEST_EN turns the stage off even while CLK is stopped.
  logic rails_on, bias_on;
  assign rails_on = vdd_pa > ANALOG_RAIL_MIN && vdda > ANALOG_RAIL_MIN && vddd > LOGIC_RAIL_MIN;
  assign bias_on = (!pd || (test_bias && test_en)) && iref > IREF_MIN && rails_on;

  // Turn the stage on SETTLE_NS after BIAS_ON rises, as a step
  // A BIAS_ON that falls during the wait starts the wait again from its next rise.
  logic stage_on;

  always begin : settle
    stage_on = 1'b0;
    wait (bias_on === 1'b1 && table_ready);
    fork
      #(SETTLE_NS);
      wait (bias_on !== 1'b1);
    join_any
    disable fork;
    if (bias_on === 1'b1) begin
      stage_on = 1'b1;
      wait (bias_on !== 1'b1);
    end
  end

  // Amplify the envelope
  // The compression offset looks the table up at a larger amplitude and takes
  // its gain there, which keeps the small-signal gain.
  real amplitude, lookup, gain_now, phase_now;

  always @* begin
    amplitude = $sqrt(rfin_i * rfin_i + rfin_q * rfin_q);
    lookup = CompressionScale * amplitude;
    if (stage_on) begin
      gain_now = GainScale * table_gain(lookup);
      phase_now = table_phase(lookup);
    end else begin
      gain_now = 0.0;
      phase_now = 0.0;
    end
    rfout_i = gain_now * ($cos(phase_now) * rfin_i - $sin(phase_now) * rfin_q);
    rfout_q = gain_now * ($sin(phase_now) * rfin_i + $cos(phase_now) * rfin_q);
  end

  // Bias and detector outputs
  real vg1, vg2, rep, det;

  always @* begin
    vg1 = stage_on ? VG1_V : 0.0;
    vg2 = stage_on ? VG2_V : 0.0;
    rep = stage_on ? REP_V : 0.0;
    det = stage_on ? REP_V + DETECTOR_SLOPE *
          log_bessel_i0(DETECTOR_COUPLING * $sqrt(rfout_i * rfout_i + rfout_q * rfout_q) / DETECTOR_SLOPE) : 0.0;
  end

  // Compare DET with each threshold
  assign cmp_hi = det > vth_hi;
  assign cmp_lo = det > vth_lo;

  // Select ATEST
  always @* begin
    if (mux_sel[0]) atest = det;
    else if (mux_sel[1]) atest = rep;
    else if (mux_sel[2]) atest = vg1;
    else if (mux_sel[3]) atest = vg2;
    else atest = 0.0;
  end

endmodule
