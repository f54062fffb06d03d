// wold-tx logic bench
//
// Three parts of the real-number model, each running the sequencer's RTL, go through
// the production test of the guide's Test mode side by side: a good part, a part short
// on gain and a part short on compression. They share every pin but the windows, which
// the tester sets for each part from that part's own REP reading and the detector law.
// Every check is counted, every failure is printed with its case, and the bench ends with
//   logic bench: N checks, M failures
// A run that does not reach that line has failed. measure/logic_bench.py reads it.
`timescale 1ns / 1ps

module logic_tb #(
    parameter TABLE_FILE = "wold_tx_table.txt",
    // The transistors' table at tt, tests/cases/pa_core_tt_table.txt, gives 16.46 dB of
    // gain and 10.10 dBm at 1 dB compression. The tester accepts 8 dB of gain, the 10 dB
    // limit less the detector's 2 dB, and 6 dBm at the function drive, 8 dBm less 2 dB.
    // Each offset leaves more than 2 dB beyond that, and the bench's margin checks fail
    // when a new table leaves less.
    // A gain 12 dB lower leaves 4.5 dB, 3.5 dB under what the tester accepts.
    parameter real GAIN_SHORT_DB = -12.0,
    // Compression 10 dB earlier puts OP1dB at 0.1 dBm. The function drive then gives
    // 2.4 dBm, 3.6 dB under its window, and the small drive 1.9 dBm, 5.9 dB inside its
    // window.
    parameter real COMPRESSION_SHORT_DB = 10.0
);

  // Clock and tester timing
  localparam real Period = 31.25;           // 32 MHz
  localparam int SettleWait = 40;           // 2 synchroniser stages and 32 settle cycles, with margin
  localparam int GapWait = 8;               // 2 synchroniser stages and the 4-period mux gap, with margin
  localparam int StrobeHigh = 3;
  localparam int StrobeLow = 3;
  localparam int ResultWait = 5;            // results valid after a rising STROBE edge
  localparam int TimeoutPeriods = 8000;

  // Drives and windows of the whole-circuit bench, in dBm
  localparam real SmallDriveDbm = -12.0;
  localparam real FunctionDriveDbm = -6.0;
  localparam real SmallLowDbm = -4.0;
  localparam real SmallHighDbm = 12.0;
  localparam real FunctionLowDbm = 6.0;
  localparam real AcceptedGainDb = 8.0;
  localparam real PinLow = 0.2;             // VTH_HI and VTH_LO range
  localparam real PinHigh = 0.95;

  // Detector law and levels of the model
  localparam real DetectorSlope = 0.0536;
  localparam real DetectorCoupling = 0.447;
  localparam real RepV = 0.35;
  localparam real Vg1V = 1.02;
  localparam real Vg2V = 1.97;
  localparam real SettleNs = 400.0;

  // Parts
  localparam int Parts = 3;
  localparam int Good = 0;
  localparam int GainShort = 1;
  localparam int CompressionShort = 2;

  // Pins shared by the parts
  real rfin_i = 0.0, rfin_q = 0.0;
  real vdd_pa = 2.5, vdda = 2.5, vddd = 1.8, iref = 20e-6;
  logic pd = 1'b1, test_en = 1'b0, clk = 1'b0, rst_n = 1'b0, strobe = 1'b0;
  logic [1:0] tsel = 2'd0;

  // Pins of each part
  real vth_hi [Parts], vth_lo [Parts];
  real rfout_i [Parts], rfout_q [Parts], atest [Parts];
  logic [Parts-1:0] test_pass, test_fail, test_done;

  wold_tx_model #(
      .TABLE_FILE(TABLE_FILE), .SETTLE_NS(SettleNs), .REP_V(RepV), .VG1_V(Vg1V), .VG2_V(Vg2V)
  ) good (
      .rfin_i, .rfin_q, .rfout_i(rfout_i[Good]), .rfout_q(rfout_q[Good]),
      .vdd_pa, .vdda, .vddd, .iref, .pd, .test_en, .clk, .rst_n, .strobe, .tsel,
      .vth_hi(vth_hi[Good]), .vth_lo(vth_lo[Good]), .atest(atest[Good]),
      .test_pass(test_pass[Good]), .test_fail(test_fail[Good]), .test_done(test_done[Good])
  );

  wold_tx_model #(
      .TABLE_FILE(TABLE_FILE), .SETTLE_NS(SettleNs), .REP_V(RepV), .VG1_V(Vg1V), .VG2_V(Vg2V),
      .GAIN_OFFSET_DB(GAIN_SHORT_DB)
  ) gain_short (
      .rfin_i, .rfin_q, .rfout_i(rfout_i[GainShort]), .rfout_q(rfout_q[GainShort]),
      .vdd_pa, .vdda, .vddd, .iref, .pd, .test_en, .clk, .rst_n, .strobe, .tsel,
      .vth_hi(vth_hi[GainShort]), .vth_lo(vth_lo[GainShort]), .atest(atest[GainShort]),
      .test_pass(test_pass[GainShort]), .test_fail(test_fail[GainShort]), .test_done(test_done[GainShort])
  );

  wold_tx_model #(
      .TABLE_FILE(TABLE_FILE), .SETTLE_NS(SettleNs), .REP_V(RepV), .VG1_V(Vg1V), .VG2_V(Vg2V),
      .COMPRESSION_OFFSET_DB(COMPRESSION_SHORT_DB)
  ) compression_short (
      .rfin_i, .rfin_q, .rfout_i(rfout_i[CompressionShort]), .rfout_q(rfout_q[CompressionShort]),
      .vdd_pa, .vdda, .vddd, .iref, .pd, .test_en, .clk, .rst_n, .strobe, .tsel,
      .vth_hi(vth_hi[CompressionShort]), .vth_lo(vth_lo[CompressionShort]), .atest(atest[CompressionShort]),
      .test_pass(test_pass[CompressionShort]), .test_fail(test_fail[CompressionShort]),
      .test_done(test_done[CompressionShort])
  );

  // Clock
  // Rising edges fall a quarter period after each whole period of the tester's time,
  // and falling edges half a period later, so the tester never moves a pin on a clock
  // edge. A stopped clock rests low and starts again on the same grid.
  bit clock_running = 1'b1;

  initial begin : clock
    #(Period / 4);
    forever begin
      if (clock_running) clk = 1'b1;
      #(Period / 2);
      if (clock_running) clk = 1'b0;
      #(Period / 2);
    end
  end

  // Time-out by a fixed count of clock periods
  initial begin : watchdog
    repeat (TimeoutPeriods) #(Period);
    $fatal(1, "logic bench: time-out after %0d clock periods", TimeoutPeriods);
  end

  // Checks
  int checks = 0, failures = 0;
  string case_name = "start";

  task automatic check(input bit condition, input string what);
    checks++;
    if (condition) $display("ok: %s: %s", case_name, what);
    else begin
      failures++;
      $display("FAIL: %s: %s", case_name, what);
    end
  endtask

  function automatic bit near(input real value, input real target);
    return value > target - 1e-9 && value < target + 1e-9;
  endfunction

  function automatic string part_name(input int part);
    case (part)
      Good: return "good part";
      GainShort: return "part short on gain";
      default: return "part short on compression";
    endcase
  endfunction

  // Results that a part shows, as done, pass and fail, and what the tester last read
  logic [2:0] read [Parts];

  function automatic logic [2:0] results(input int part);
    return {test_done[part], test_pass[part], test_fail[part]};
  endfunction

  task automatic check_results(input int part, input logic [2:0] expected, input string when);
    check(results(part) === expected, $sformatf("%s %s: done, pass, fail %b, expected %b",
                                                part_name(part), when, results(part), expected));
  endtask

  // Check what the tester read five periods after the last rising STROBE edge
  task automatic check_read(input int part, input logic [2:0] expected, input string when);
    check(read[part] === expected, $sformatf("%s %s: done, pass, fail %b, expected %b",
                                             part_name(part), when, read[part], expected));
  endtask

  // Count results that go unknown after reset
  // Icarus 13 gives 1 for $isunknown of a concatenation, so each vector is asked alone.
  int unknown_results = 0;

  always @(test_pass, test_fail, test_done, clk)
    if (rst_n === 1'b1 && ($isunknown(test_pass) || $isunknown(test_fail) || $isunknown(test_done)))
      unknown_results++;

  // Count the strobes that each sequencer takes
  // A take is a clock edge on which the sequencer latches a result. The counters read
  // the sequencers' own enables, which settle before each edge.
  int takes [Parts] = '{0, 0, 0};

  always @(posedge clk) begin
    if (good.sequencer.enabled && good.sequencer.armed && good.sequencer.strobe_rise) takes[Good]++;
    if (gain_short.sequencer.enabled && gain_short.sequencer.armed && gain_short.sequencer.strobe_rise)
      takes[GainShort]++;
    if (compression_short.sequencer.enabled && compression_short.sequencer.armed &&
        compression_short.sequencer.strobe_rise)
      takes[CompressionShort]++;
  end

  // Count the times that a part's RF output stops while watched
  bit watch_output = 1'b0;
  int output_stops [Parts] = '{0, 0, 0};

  always @(rfout_i[Good], rfout_q[Good], rfout_i[GainShort], rfout_q[GainShort],
           rfout_i[CompressionShort], rfout_q[CompressionShort], watch_output)
    if (watch_output)
      for (int part = 0; part < Parts; part++)
        if (rfout_i[part] == 0.0 && rfout_q[part] == 0.0) output_stops[part]++;

  // Detector law, DET - REP = U ln I0(k A / U), as measure/detector_law.py
  function automatic real log_bessel_i0(input real x);
    real term, sum;
    term = 1.0;
    sum = 1.0;
    for (int k = 1; term > 1e-17 * sum; k++) begin
      term = term * (x / (2.0 * k)) ** 2;
      sum = sum + term;
    end
    return $ln(sum);
  endfunction

  function automatic real detector_volts(input real amplitude);
    real argument;
    argument = DetectorCoupling * amplitude / DetectorSlope;
    if (argument > 600.0) return DetectorSlope * (log_bessel_i0(600.0) + argument - 600.0);
    return DetectorSlope * log_bessel_i0(argument);
  endfunction

  // Powers and amplitudes across 50 ohm
  function automatic real amplitude_of_dbm(input real dbm);
    return $sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real dbm_of_amplitude(input real amplitude);
    return 10.0 * $log10(amplitude * amplitude / (2.0 * 50.0) / 1e-3);
  endfunction

  function automatic real output_amplitude(input int part);
    return $sqrt(rfout_i[part] * rfout_i[part] + rfout_q[part] * rfout_q[part]);
  endfunction

  function automatic bit output_off(input int part);
    return rfout_i[part] == 0.0 && rfout_q[part] == 0.0;
  endfunction

  // Tester
  real rep [Parts];

  task automatic wait_periods(input real count);
    #(count * Period);
  endtask

  // Drive RFIN from 50 ohm with an available power, or with none
  task automatic drive(input real dbm);
    rfin_i = amplitude_of_dbm(dbm);
    rfin_q = 0.0;
  endtask

  task automatic no_drive();
    rfin_i = 0.0;
    rfin_q = 0.0;
  endtask

  // Raise TEST_EN, wait past the settle count and read REP through ATEST
  task automatic start_test();
    no_drive();
    test_en = 1'b1;
    wait_periods(SettleWait);
    tsel = 2'd1;
    wait_periods(GapWait);
    for (int part = 0; part < Parts; part++) rep[part] = atest[part];
  endtask

  // Show that each part's bias has settled, by its REP reading
  task automatic check_settled();
    for (int part = 0; part < Parts; part++)
      check(near(rep[part], RepV), $sformatf("%s settled, REP reads %.4f V through ATEST", part_name(part), rep[part]));
  endtask

  // Set each part's window from its REP and the detector law
  task automatic small_windows();
    for (int part = 0; part < Parts; part++) begin
      vth_lo[part] = rep[part] + detector_volts(amplitude_of_dbm(SmallLowDbm));
      vth_hi[part] = rep[part] + detector_volts(amplitude_of_dbm(SmallHighDbm));
    end
  endtask

  task automatic function_windows();
    for (int part = 0; part < Parts; part++) begin
      vth_lo[part] = rep[part] + detector_volts(amplitude_of_dbm(FunctionLowDbm));
      vth_hi[part] = PinHigh;
    end
  endtask

  // Strobe for three periods, read the results five periods after the rising edge,
  // and keep STROBE low for three periods in all
  task automatic strobe_once();
    strobe = 1'b1;
    wait_periods(StrobeHigh);
    strobe = 1'b0;
    wait_periods(ResultWait - StrobeHigh);
    for (int part = 0; part < Parts; part++) read[part] = results(part);
    wait_periods(StrobeLow - (ResultWait - StrobeHigh));
  endtask

  // Strobe at the small drive and at the function drive, each with its window
  task automatic small_drive_strobe();
    drive(SmallDriveDbm);
    small_windows();
    wait_periods(4);
    strobe_once();
  endtask

  task automatic function_drive_strobe();
    drive(FunctionDriveDbm);
    function_windows();
    wait_periods(4);
    strobe_once();
  endtask

  // Lower TEST_EN and take the drive away
  task automatic end_test();
    test_en = 1'b0;
    no_drive();
    wait_periods(6);
  endtask

  // Stop CLK low, and start it again
  task automatic stop_clock();
    @(negedge clk);
    clock_running = 1'b0;
  endtask

  task automatic start_clock();
    clock_running = 1'b1;
  endtask

  // Expected results, as done, pass and fail
  localparam logic [2:0] Cleared = 3'b000;
  localparam logic [2:0] Passed = 3'b110;
  localparam logic [2:0] Failed = 3'b101;

  real gain_db, output_dbm;
  logic [2:0] held [Parts];
  int takes_before [Parts], takes_at_start [Parts];
  bit taken;

  initial begin
    // Reset with the clock running, PD high and a drive on RFIN
    case_name = "start";
    drive(SmallDriveDbm);
    wait_periods(4);
    rst_n = 1'b1;
    wait_periods(4);
    for (int part = 0; part < Parts; part++) begin
      check_results(part, Cleared, "after reset");
      check(output_off(part) && atest[part] == 0.0, $sformatf("%s has no RF output or ATEST with PD high", part_name(part)));
    end

    // Run the production test on the three parts
    start_test();
    small_drive_strobe();

    case_name = "good part";
    check(near(rep[Good], RepV), $sformatf("settled, REP reads %.4f V through ATEST", rep[Good]));
    check(vth_lo[Good] >= PinLow && vth_hi[Good] <= PinHigh && vth_lo[Good] < vth_hi[Good],
          $sformatf("small-drive window %.4f to %.4f V lies within the pins' range", vth_lo[Good], vth_hi[Good]));
    check_read(Good, Passed, "after the small-drive strobe");

    case_name = "part short on gain";
    check(near(rep[GainShort], RepV), $sformatf("settled, REP reads %.4f V through ATEST", rep[GainShort]));
    gain_db = dbm_of_amplitude(output_amplitude(GainShort)) - SmallDriveDbm;
    check(gain_db < AcceptedGainDb - 2.0, $sformatf("gain %.2f dB lies 2 dB under the accepted %.1f dB", gain_db, AcceptedGainDb));
    check_read(GainShort, Failed, "after the small-drive strobe");

    case_name = "part short on compression";
    check(near(rep[CompressionShort], RepV), $sformatf("settled, REP reads %.4f V through ATEST", rep[CompressionShort]));
    check_read(CompressionShort, Passed, "after the small-drive strobe");

    function_drive_strobe();

    case_name = "good part";
    check(vth_lo[Good] >= PinLow && vth_lo[Good] < vth_hi[Good] && vth_hi[Good] <= PinHigh,
          $sformatf("function-drive window %.4f to %.4f V lies within the pins' range", vth_lo[Good], vth_hi[Good]));
    output_dbm = dbm_of_amplitude(output_amplitude(Good));
    check(output_dbm > FunctionLowDbm, $sformatf("%.2f dBm at the function drive", output_dbm));
    check_read(Good, Passed, "after the function-drive strobe");

    case_name = "part short on gain";
    check_read(GainShort, Failed, "after the function-drive strobe");

    case_name = "part short on compression";
    output_dbm = dbm_of_amplitude(output_amplitude(CompressionShort));
    check(output_dbm < FunctionLowDbm - 2.0, $sformatf("%.2f dBm at the function drive lies 2 dB under %.1f dBm",
                                                       output_dbm, FunctionLowDbm));
    check_read(CompressionShort, Failed, "after the function-drive strobe");

    // Strobe once more at the small drive, which the part passes, to show that a fail stays
    small_drive_strobe();
    check_read(CompressionShort, Failed, "after a later small-drive strobe inside its window");
    case_name = "good part";
    check_read(Good, Passed, "after a later small-drive strobe");
    case_name = "part short on gain";
    check_read(GainShort, Failed, "after a later small-drive strobe");
    end_test();

    // Strobe all through the settle count, with the small drive on
    case_name = "strobes during the settle count";
    drive(SmallDriveDbm);
    small_windows();
    test_en = 1'b1;
    wait_periods(2.5);
    for (int strobe_number = 0; strobe_number < 5; strobe_number++) begin
      strobe_once();
      for (int part = 0; part < Parts; part++)
        check(read[part] === Cleared, $sformatf("%s ignores strobe %0d at period %.1f of the count",
                                                part_name(part), strobe_number + 1, 2.5 + 6.0 * strobe_number));
    end
    wait_periods(SettleWait - 32.5);
    strobe_once();
    check_read(Good, Passed, "takes the first strobe after the count");
    check_read(GainShort, Failed, "takes the first strobe after the count");
    check_read(CompressionShort, Passed, "takes the first strobe after the count");

    // Lower TEST_EN between the two strobes
    case_name = "TEST_EN falling mid-sequence";
    test_en = 1'b0;
    #1;
    for (int part = 0; part < Parts; part++)
      check(output_off(part), $sformatf("%s stops its RF output at once with PD high", part_name(part)));
    wait_periods(4);
    for (int part = 0; part < Parts; part++) begin
      check_results(part, Cleared, "clears every result");
      check(atest[part] == 0.0, $sformatf("%s opens ATEST", part_name(part)));
    end

    // Show that PD alone controls the bias again
    pd = 1'b0;
    #(SettleNs - 1.0);
    for (int part = 0; part < Parts; part++)
      check(output_off(part), $sformatf("%s stays off until the settle time after PD falls", part_name(part)));
    #2.0;
    for (int part = 0; part < Parts; part++)
      check(!output_off(part), $sformatf("%s turns on with PD low and TEST_EN low", part_name(part)));
    pd = 1'b1;
    #1;
    for (int part = 0; part < Parts; part++)
      check(output_off(part), $sformatf("%s turns off when PD rises", part_name(part)));
    for (int part = 0; part < Parts; part++) check_results(part, Cleared, "keeps its results clear under PD");
    end_test();

    // Strobe for less than three periods
    case_name = "short STROBE";
    unknown_results = 0;
    foreach (takes[part]) takes_at_start[part] = takes[part];
    start_test();
    check_settled();
    drive(SmallDriveDbm);
    small_windows();
    wait_periods(4);

    // Pulse between two clock edges
    foreach (takes[part]) takes_before[part] = takes[part];
    @(posedge clk);
    #(0.2 * Period);
    strobe = 1'b1;
    #(0.6 * Period);
    strobe = 1'b0;
    wait_periods(6);
    for (int part = 0; part < Parts; part++) begin
      check(takes[part] == takes_before[part], $sformatf("%s ignores a pulse of %.2f ns between two edges",
                                                         part_name(part), 0.6 * Period));
      check_results(part, Cleared, "after a pulse between two edges");
    end

    // Pulses of one and of two periods, at three phases after an edge
    for (int width = 1; width <= 2; width++)
      for (int phase = 1; phase <= 3; phase++) begin
        foreach (takes[part]) takes_before[part] = takes[part];
        @(posedge clk);
        #(0.25 * phase * Period);
        strobe = 1'b1;
        wait_periods(width);
        strobe = 1'b0;
        wait_periods(6);
        for (int part = 0; part < Parts; part++)
          check(takes[part] - takes_before[part] <= 1,
                $sformatf("%s takes a pulse of %0d clock period(s) at phase %.2f at most once (%0d takes)",
                          part_name(part), width, 0.25 * phase, takes[part] - takes_before[part]));
      end

    // Check that the results agree with the pulses taken
    for (int part = 0; part < Parts; part++) begin
      taken = takes[part] > takes_at_start[part];
      check_results(part, !taken ? Cleared : part == GainShort ? Failed : Passed,
                    $sformatf("after %0d takes in this case", takes[part] - takes_at_start[part]));
    end
    check(unknown_results == 0, $sformatf("no result goes unknown (%0d times)", unknown_results));
    end_test();

    // Stop CLK in the middle of a test
    case_name = "CLK stopping";
    start_test();
    check_settled();
    small_drive_strobe();
    check_read(Good, Passed, "after the small-drive strobe");
    check_read(GainShort, Failed, "after the small-drive strobe");
    check_read(CompressionShort, Passed, "after the small-drive strobe");
    stop_clock();
    for (int part = 0; part < Parts; part++) held[part] = results(part);

    // Strobe with the clock stopped and no drive, which every part would fail
    no_drive();
    wait_periods(4);
    strobe_once();
    #2000;
    for (int part = 0; part < Parts; part++)
      check(results(part) === held[part], $sformatf("%s holds its results for 2 us with CLK stopped", part_name(part)));

    // Start the clock and finish the test
    start_clock();
    wait_periods(6);
    for (int part = 0; part < Parts; part++)
      check(results(part) === held[part], $sformatf("%s does not take the strobe made while CLK stopped", part_name(part)));
    function_drive_strobe();
    check_read(Good, Passed, "completes the test once CLK is back");
    check_read(GainShort, Failed, "completes the test once CLK is back");
    check_read(CompressionShort, Failed, "completes the test once CLK is back");

    // Lower TEST_EN with the clock stopped
    stop_clock();
    for (int part = 0; part < Parts; part++) held[part] = results(part);
    check(good.test_bias === 1'b1 && gain_short.test_bias === 1'b1 && compression_short.test_bias === 1'b1,
          "every sequencer still requests bias with CLK stopped");
    test_en = 1'b0;
    #1;
    for (int part = 0; part < Parts; part++)
      check(output_off(part), $sformatf("%s turns off when TEST_EN falls with CLK stopped", part_name(part)));
    #1000;
    for (int part = 0; part < Parts; part++)
      check(output_off(part) && results(part) === held[part],
            $sformatf("%s stays off and holds its results with CLK stopped", part_name(part)));

    // Start the clock with TEST_EN low
    start_clock();
    wait_periods(4);
    for (int part = 0; part < Parts; part++) check_results(part, Cleared, "clears once CLK is back");
    check(good.test_bias === 1'b0 && gain_short.test_bias === 1'b0 && compression_short.test_bias === 1'b0,
          "every sequencer drops its bias request once CLK is back");
    end_test();

    // Step TSEL through its four values, starting from REP
    case_name = "TSEL changing";
    start_test();
    check_settled();
    drive(SmallDriveDbm);
    for (int select = 0; select < 4; select++) begin
      @(posedge clk);
      #(0.25 * Period);
      tsel = select[1:0];
      wait_periods(3.5);
      for (int part = 0; part < Parts; part++)
        check(atest[part] == 0.0, $sformatf("%s reads 0 V on ATEST 3.5 periods after TSEL %0d", part_name(part), select));
      wait_periods(2);
      for (int part = 0; part < Parts; part++)
        check(atest[part] == 0.0, $sformatf("%s reads 0 V on ATEST 5.5 periods after TSEL %0d", part_name(part), select));
      wait_periods(3);
      for (int part = 0; part < Parts; part++)
        case (select)
          0: check(near(atest[part], RepV + detector_volts(output_amplitude(part))),
                   $sformatf("%s reads DET %.4f V on ATEST with TSEL 0", part_name(part), atest[part]));
          1: check(near(atest[part], RepV), $sformatf("%s reads REP %.4f V on ATEST with TSEL 1", part_name(part), atest[part]));
          2: check(near(atest[part], Vg1V), $sformatf("%s reads VG1 %.4f V on ATEST with TSEL 2", part_name(part), atest[part]));
          default: check(near(atest[part], Vg2V),
                         $sformatf("%s reads VG2 %.4f V on ATEST with TSEL 3", part_name(part), atest[part]));
        endcase
    end
    end_test();

    // Move PD while TEST_EN is high
    case_name = "PD changing during a test";
    start_test();
    check_settled();
    small_drive_strobe();
    for (int part = 0; part < Parts; part++) held[part] = results(part);
    watch_output = 1'b1;
    pd = 1'b0;
    #1000;
    pd = 1'b1;
    #1000;
    pd = 1'b0;
    #20;
    pd = 1'b1;
    #1000;
    watch_output = 1'b0;
    for (int part = 0; part < Parts; part++) begin
      check(output_stops[part] == 0, $sformatf("%s keeps its RF output while PD falls and rises", part_name(part)));
      check(results(part) === held[part], $sformatf("%s keeps its results while PD falls and rises", part_name(part)));
    end
    function_drive_strobe();
    check_read(Good, Passed, "after the function-drive strobe");
    check_read(GainShort, Failed, "after the function-drive strobe");
    check_read(CompressionShort, Failed, "after the function-drive strobe");
    end_test();

    $display("logic bench: %0d checks, %0d failures", checks, failures);
    $finish(0);
  end

endmodule
