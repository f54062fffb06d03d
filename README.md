# wold-tx

wold-tx is a 2.44 GHz class-AB cascode power-amplifier macro on SKY130 for the 802.15.4 and BLE transmitter of a sensor-node chip. It delivers at least 8 dBm at 1 dB compression into 50 ohm from a 2.5 V rail. The common-source device M1 is an nfet_01v8 and the common-gate device M2 is an nfet_g5v0d10v5 in its own p-well inside deep n-well. M2's body is tied to its source through a 4 kohm res_high_po self-biasing resistor (Ka-band CMOS Power Amplifier with Self-Biasing-Resistor, section II.B). At 2.44 GHz the resistor is far above the body's reactance, so the body's swing is set by its junctions. As measured on the extracted core at compression, the body follows the inter-cascode node X at about 0.92 of X's fundamental and 0.24 of the drain's, and the part of X's swing that the body does not follow, about 86 mV, moves M2's threshold through the body effect. That resistor is the only linearizer. It gives 1.1 to 1.2 dB less IMD3 than the body-tied twin at tt, short of the 3 dB stretch row, and section Self-biasing resistor says why. A detector, two comparators, an analog test mux and a small sequencer let a production tester check the amplifier without an RF power meter.

```
                    VDDA, VDDD                       VDD_PA
                        |                               |
 IREF ------------->[bias]--VG1--R_G--+            [match_out]---+------------------> RFOUT
 PD --------------->[    ]--VG2-------|--+              |         |
 TEST_BIAS, TEST_EN>[    ]            |  |            drain       +-->[detector]--DET,REP--+-->[comparator x2]--CMP_HI,CMP_LO--+
                                      |  |              |                                  |                                  |
 RFIN --->[match_in]------------------+--[pa_core  M1 nfet_01v8 / M2 g5v0d10v5, R_SB]      +-->[test_mux]<--VG1,VG2--> ATEST   |
                                                                                                                               |
 TEST_EN, CLK, STROBE, RST_N, TSEL[1:0] -->[test_sequencer]<-------------------------------------------------------------------+
                                              +--> TEST_BIAS, mux selects               +--> TEST_PASS, TEST_FAIL, TEST_DONE
```

## Pins and package

The macro is the subcircuit wold_tx in spice/wold_tx.spice. Every figure in this guide assumes the package of benches/package.spice, which you should match on the board.

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input, 50 ohm, DC-blocked on chip |
| RFOUT | output | RF output into 50 ohm, DC-blocked on chip |
| VDD_PA | supply | 2.5 V rail of the power stage and the VG2 divider |
| VDDA | supply | 2.5 V rail of the bias, detector, comparators and mux, at most 50 mV above VDD_PA, up together with VDD_PA or with PD high |
| VDDD | supply | 1.8 V logic rail |
| VSS | ground | Quiet ground of the bias, the test path, M2's gate bypass and the output bypass |
| VSS_PA | ground | Ground of M1's sources, its replica, VG1's bypass and the snubber, on bond wires of its own |
| IREF | input | 20 uA reference current into the bias block |
| PD | input | Power-down, high to turn the stage off |
| TEST_EN | input | Test mode |
| CLK, RST_N, STROBE | input | Sequencer clock, reset and sample strobe |
| TSEL0, TSEL1 | input | ATEST selection |
| VTH_HI, VTH_LO | input | Comparator windows, 0.2 to 0.95 V |
| ATEST | output | Analog test output |
| TEST_PASS, TEST_FAIL, TEST_DONE | output | Self-test results |

| Package element | Value |
|---|---|
| VDD_PA bond wire | 1 nH in series with 0.1 ohm |
| VSS bond wire | 0.2 nH |
| VSS_PA bond wire | 0.2 nH, separate from VSS |
| VDDA, VDDD, logic pins | ideal in the benches |

Keep VSS and VSS_PA on separate bond wires and join them only on the board. If the bypass of M2's gate shares M1's source wire, the stage is unstable (K near 0.2 at tt).

## Results

The figures below come from the CI run of revision 0830328 on a clean clone, whose `make test` runs `signoff run` whole on signoff/wold_tx.toml, signoff/pa_core.toml and signoff/bias.toml. All three ended SIGNOFF PASS. pa_core and bias ran as their extracted layouts, with Magic's wiring capacitance and no wire resistance, each with its fingers merged into the schematic's devices, and pa_core with the well junction in place of Magic's well capacitance. Section Power core gives what the wiring resistance costs. The detector, comparators, test mux and the sequencer's gates ran as schematics, since they are not drawn, and for that reason signoff's own table calls every transistor row met on the schematic. The rows ran at the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) through the package above, and the mismatch rows ran 8 fixed-seed samples at tt. The model rows come from the model on the tables that the model bench took from the extracted transistors in the same run. The worst corner is named. doc/datasheet.md gives the typical figures and the curves.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Small-signal gain (tx_power) | at least 10 dB | 14.62 dB | ss_hot | extracted pa_core and bias |
| Output 1 dB compression (tx_power) | at least 8 dBm | 8.72 dBm | ss_hot | extracted pa_core and bias |
| Output 1 dB compression, 8 mismatch samples | at least 8 dBm | 9.93 dBm | tt, sample 1 | extracted pa_core and bias |
| PAE at OP1dB (tx_power) | at least 15 % at tt | 20.52 % | tt | extracted pa_core and bias |
| Voltage stress ratio up to compression (tx_power) | at most 1 | 0.826, M1 drain to source | ff_hot | extracted pa_core and bias |
| Voltage stress ratio up to the rated drive of -1 dBm (rated_drive_stress, tx_power) | at most 1 | 0.960, M1 drain to source | ff_cold | extracted pa_core and bias |
| Rollett K, 0.1 to 10 GHz, worst of four supply cases (tx_sparam) | at least 1 | 1.25 | ss_cold | extracted pa_core and bias |
| Largest delta, 0.1 to 10 GHz (tx_sparam) | at most 1 | 0.932 | ss_hot | extracted pa_core and bias |
| S11, 2.40 to 2.48 GHz (stretch) | at most -10 dB | -13.8 dB | ss_hot | extracted pa_core and bias |
| Quiescent power (tx_idle) | at most 55 mW at tt | 48.1 mW | tt | extracted pa_core and bias |
| Power-down current, VDDA off included (tx_idle) | at most 1 uA | 0.993 uA | ss_hot | extracted pa_core and bias |
| Bias settled from the enable edge (bias_settle, tx_idle) | at most 0.5 us | 0.399 us | ss_hot | extracted pa_core and bias |
| Voltage stress ratio from each enable edge, no drive at RFIN (startup_stress, tx_idle) | at most 1 | 0.929, M1 drain to source | ff_cold | extracted pa_core and bias |
| Voltage stress ratio in power-down, no drive at RFIN (powerdown_stress, tx_idle) | at most 1 | 0.922, M1 drain to source | ff_cold | extracted pa_core and bias |
| ATEST against the selected input, four inputs (test_mux_error, test_mux) | at most 5 mV | 3.65 mV | ss_hot | schematic mux, extracted core and bias |
| Detector error, 0 to 8 dBm (detector) | at most 2 dB | 0.56 dB | ff_cold | schematic detector, extracted core |
| Detector error, 8 mismatch samples | at most 2 dB | 0.15 dB | tt, sample 8 | schematic detector, extracted core |
| Output at -6 dBm drive, whole circuit (tx_top) | at least 4 dBm | 7.82 dBm | ss_hot | extracted pa_core and bias |
| Self-test latches pass with drive, fail without (tx_top) | 1 | 1 | every corner | extracted pa_core and bias |
| IMD3 at 0 dBm a tone (model bench, and imd3_tt at tt alone) | at most -30 dBc | -38.16 dBc | ss_hot | model on tables of extracted pa_core and bias |
| OP1dB of the model against the check sweep of the transistors (model_agreement) | at most 0.5 dB | 0.018 dB | ss_cold | model, extracted pa_core and bias |
| OP1dB of the model against the sweep of its own table (model_interpolation) | at most 0.1 dB | 0.014 dB | ss_cold | model, extracted pa_core and bias |
| IMD3 advantage over the body-tied twin (model bench, stretch) | at least 3 dB | 0.73 dB, missed | ss_cold | model on tables of extracted pa_core and bias |
| Failed checks of the logic bench (logic) | 0 | 0 of 170 checks | no corners | model on the tt table, sequencer RTL |
| Outputs unknown after reset (logic) | 0 | 0 | no corners | model with the sequencer's RTL and its Yosys gate netlist |
| Setup slack, slow and fast corners, 5 % derate (flow) | at least 0 ns | 21.55 ns | slow | routed sequencer |
| Hold slack, slow and fast corners, 5 % derate (flow) | at least 0 ns | 0.210 ns | fast | routed sequencer |
| Routing and DRC violations (flow) | 0 | 0 | | routed sequencer |

The rows rated_drive_stress, test_mux_error, imd3_tt and model_interpolation are the project's own, beside the specification's. The three planted faults in signoff/wold_tx.toml were each caught by their row in the same run. The output coil fault is aimed at imd3_tt, so that it reruns the model bench at tt alone. OP1dB at ss_hot is 8.72 dBm, 0.72 dB above its limit, and the design aimed at 9 dBm. The power-down current at ss_hot, 0.993 uA, has the least margin of every row. It is read within 0.5 us of the stage turning off, while the current still decays after the larger bias mirror, and the design notes say what was tried. The stress rows come next, at M1's drain at ff_cold up to the rated drive, from the enable edge and in power-down, where V_X is highest. The match_out loss that tx_power prints is 0.86 dB at tt against a 0.6 dB budget, because the drain capacitance is 0.44 pF rather than the 0.25 pF that the budget assumed. The stretch row on the body-tied twin is missed at every corner, and section Self-biasing resistor says why. It stands in signoff/pending with its best figure, beside the core's wiring resistance and the junction that signoff cannot take in an extraction.

Against the CI run of d88ac6d, the four-finger replica and the redrawn core moved the gain at ss_hot from 14.79 to 14.62 dB and OP1dB from 8.69 to 8.72 dBm, and the larger bias mirror raised the quiescent power from 46.7 to 48.1 mW and the power-down current at ss_hot from 0.445 to 0.993 uA.

## Test mode

The tester holds PD high and raises TEST_EN. The sequencer requests bias with TEST_BIAS and counts 32 CLK cycles (1.0 us) before it arms. The bias block forms its own enable as not PD, or TEST_BIAS and the raw TEST_EN pin, so a falling TEST_EN cuts the current even when CLK has stopped. With the bias on and no drive you read REP through ATEST (TSEL = 1) and set each window from REP and the detector law. You then strobe once at a small drive and once near compression, each with its own window. A sample outside VTH_LO < DET < VTH_HI sets TEST_FAIL, which stays set until TEST_EN falls. TEST_PASS is TEST_DONE without TEST_FAIL.

| Rule | Value |
|---|---|
| RST_N release | while TEST_EN is low |
| STROBE high and low time | at least 3 CLK periods (94 ns at 32 MHz) |
| Results valid after a rising STROBE edge | 5 CLK periods (156 ns). Wait this long and do not wait for TEST_DONE, which stays high from the first strobe. |
| Gap after a new TSEL | all mux gates open for 4 CLK periods, so that ATEST discharges before the next input |
| VTH_HI, VTH_LO range | 0.2 to 0.95 V |
| Test resolution | about 4 dB of OP1dB. With VDD_PA and VDDA lowered at tt, a part at 4.4 dBm passes and one at 2.1 dBm fails (crossings/lowered_supply.md, `make lowered-supply`). |

| TSEL | ATEST reads |
|---|---|
| 0 | DET |
| 1 | REP |
| 2 | VG1 |
| 3 | VG2 |

The test mux bench, benches/test_mux.sp, checks every input on the transistors. It starts from the operating point with PD low, raises TEST_EN and steps TSEL through DET, VG2, REP and VG1 every 0.5 us, so that the sequencer drives the mux's gates through its own buffers and opens every gate for 4 CLK periods at each change. REP follows VG2, the highest input, so the pad must discharge. The pad carries the tester's 1 Mohm and 10 pF. The bench reads ATEST and the selected node over the last 30 ns of each window, and its row test_mux_error holds the worst difference to 5 mV, a tenth of the detector law's slope U. The figures below come from the CI run of revision d88ac6d. The VG2 error is the 1 Mohm meter's current through the closed gate.

| Corner | DET | VG2 | REP | VG1 | VG1 read |
|---|---|---|---|---|---|
| tt | 0.06 mV | 2.12 mV | 0.06 mV | 0.41 mV | 1.018 V |
| ss_hot | 0.07 mV | 3.64 mV | 0.08 mV | 1.09 mV | 1.067 V |
| ss_cold | 0.05 mV | 3.05 mV | 0.04 mV | 1.03 mV | 1.068 V |
| ff_cold | 0.05 mV | 1.17 mV | 0.05 mV | 0.21 mV | 0.972 V |
| ff_hot | 0.08 mV | 1.60 mV | 0.08 mV | 0.30 mV | 0.972 V |

## Model

rtl/wold_tx_model.sv is a real-number SystemVerilog model of the macro for the chip's simulations. RF is a complex envelope at 2.44 GHz in real I and Q, in peak volts. The model looks up gain and AM-PM against the input amplitude in a table of the whole transmitter at one corner, and it runs the sequencer's own RTL, rtl/test_sequencer.sv. The bias turns on when PD is low, or when TEST_BIAS and the TEST_EN pin are both high, with IREF above 10 uA and every rail present, and the stage then waits SETTLE_NS before it amplifies. Power-down, a missing reference or a missing rail gives no RF output, and VG1, VG2, REP and DET read 0 V. DET follows the detector law, REP + U ln I0(k |RFOUT| / U), and each comparator is high while DET is above its threshold.

| Port | Type | Meaning |
|---|---|---|
| rfin_i, rfin_q | input real | Incident-wave envelope at RFIN, peak volts |
| rfout_i, rfout_q | output real | Envelope of the fundamental across the 50 ohm load at RFOUT, peak volts |
| vdd_pa, vdda, vddd | input real | Supplies in volts |
| iref | input real | Reference current in amperes |
| pd, test_en, clk, rst_n, strobe, tsel[1:0] | input logic | As the macro's pins |
| vth_hi, vth_lo | input real | Comparator thresholds in volts |
| atest | output real | Test mux pad in volts, 0 V with every gate open |
| test_pass, test_fail, test_done | output logic | Self-test results from the sequencer |

| Parameter | Default | Meaning |
|---|---|---|
| TABLE_FILE | wold_tx_table.txt | Path of the table. Give a string literal or an untyped parameter, because Icarus 13 cannot pass a typed string parameter on. |
| SETTLE_NS | 400 | Bias settling from the enable edge, after the extracted 0.383 us at ss_hot |
| GAIN_OFFSET_DB | 0 | Scales the output, negative for a part short on gain |
| COMPRESSION_OFFSET_DB | 0 | Moves AM-AM and AM-PM this many dB earlier in drive and keeps the small-signal gain |
| DETECTOR_SLOPE, DETECTOR_COUPLING | 0.0536 V, 0.447 | U and k of the detector law |
| REP_V, VG1_V, VG2_V | 0.35 V, 1.02 V, 1.97 V | Replica level and bias levels |
| IREF_MIN, ANALOG_RAIL_MIN, LOGIC_RAIL_MIN | 10 uA, 1.5 V, 1.0 V | Levels below which the bias stays off |

The table is plain text. Lines that begin with `#` are comments, and every other line holds three numbers, one row a drive step in rising input amplitude. The model stops with $fatal when the file is missing or empty, or when a line does not parse.

| Column | Meaning |
|---|---|
| input_peak_v | Peak amplitude of the incident wave at RFIN, half the 50 ohm source's peak EMF, so the available power is input_peak_v^2 / 100 |
| output_peak_v | Peak amplitude of the fundamental at RFOUT across 50 ohm |
| phase_deg | Phase of the output fundamental less the EMF's, unwrapped along the table |

The gain and phase are interpolated linearly in amplitude between rows. Below the first row the gain is the first row's, and beyond the last row the output amplitude and phase are the last row's. The model has no memory, supply dependence, temperature, harmonics or package, so its IMD3 at a 2 MHz tone spacing comes from the static AM-AM and AM-PM alone. The header of the file lists everything that it leaves out.

Print the model's small-signal gain, output 1 dB compression and IMD3 on a table:

```
python3 -m measure.model_run TABLE
```

It compiles benches/model_tb.sv in Icarus, lowers PD and shows that the output is off until the settle time and holds after it. It then steps a single tone across the table in 0.05 dB steps and finds the 1 dB point with the same code as tx_power. For IMD3 it drives two tones 1 MHz either side of the carrier, adjusts the drive until each tone leaves at 0 dBm within 0.01 dB, and takes the worse third-order product from a DFT of 256 samples over one 1 us period. It exits non-zero when the harness does not compile, the table is bad, the gain never falls 1 dB within the table or the tones cannot be reached. The run `make model-run` of this revision, which reads the Rapp-law test table tests/cases/rapp_table.txt, printed 15.000 dB of gain, 9.403 dBm at 1 dB compression and -35.15 dBc of IMD3 in 0.1 s. These figures come from the model on a test table, not from the design.

## Logic bench

benches/logic_tb.sv is a self-checking SystemVerilog bench of the production test in Icarus. It places three copies of the model side by side, each running the sequencer's RTL, with the same table. They share every pin except VTH_HI and VTH_LO, which the tester sets for each part from that part's own REP reading.

| Part | Model offset | Small-drive output (window -4 to 12 dBm) | Function-drive output (window from 6 dBm) | Expected result |
|---|---|---|---|---|
| good part | none | 4.31 dBm | 9.65 dBm | TEST_PASS after both strobes |
| part short on gain | GAIN_OFFSET_DB -12, 4.5 dB of gain | -7.69 dBm | -2.35 dBm | TEST_FAIL after the small-drive strobe |
| part short on compression | COMPRESSION_OFFSET_DB 10, OP1dB 0.1 dBm | 1.85 dBm | 2.39 dBm | TEST_FAIL after the function-drive strobe |

The bench reads the model bench's table of the extracted transistors at tt, tests/cases/pa_core_tt_table.txt, with 16.46 dB of gain and 10.10 dBm of OP1dB. The offsets were chosen on the Rapp-law test table, 1.5 dB weaker than the transistors, and put each faulty part more than 2 dB beyond what the tester accepts, which is 8 dB of gain and 6 dBm at the function drive, each the limit less the detector's 2 dB. The bench checks that margin on the gain and the function-drive output, so a table that needs new offsets fails the bench.

The tester follows section Test mode. It runs CLK at 32 MHz with a period of 31.25 ns, resets with PD high, raises TEST_EN and waits 40 periods. It then reads REP through ATEST with TSEL = 1 after the mux gap, and sets each window from REP and the detector law, written out in the bench. It strobes at -12 dBm of available drive with the window -4 to 12 dBm of output, and at -6 dBm with the window from 6 dBm up to the 0.95 V pin limit. STROBE is high and low for 3 periods each, and the results are read 5 periods after the rising edge.

| Case | Checks | What it shows |
|---|---|---|
| start | 6 | Results clear after reset, and no RF output or ATEST with PD high |
| good part | 7 | Settled REP, windows within 0.2 to 0.95 V, TEST_PASS after each strobe |
| part short on gain | 5 | Gain more than 2 dB under 8 dB, TEST_FAIL after the small-drive strobe and after every later strobe |
| part short on compression | 5 | TEST_PASS after the small-drive strobe, TEST_FAIL after the function-drive strobe, and still after a later small-drive strobe inside its window |
| strobes during the settle count | 18 | Five strobes during the count are ignored, and the first strobe after it is taken |
| TEST_EN falling mid-sequence | 21 | The RF output stops at once with PD high, every result clears, ATEST opens, and PD alone then turns the stage on and off |
| short STROBE | 31 | A pulse between two clock edges is ignored, pulses of one and two periods at three phases are each taken at most once, and no result goes unknown |
| CLK stopping | 26 | Results hold with CLK stopped, a strobe then is not taken, the test completes once CLK is back, and a falling TEST_EN turns the stage off with CLK stopped |
| TSEL changing | 39 | ATEST reads 0 V 3.5 and 5.5 periods after each new TSEL, then DET, REP, VG1 or VG2 |
| PD changing during a test | 12 | PD falling and rising with TEST_EN high never stops the RF output or changes a result |

The bench prints each check, names the case of each failure, and ends with `logic bench: 170 checks, 0 failures`. It stops with $fatal after 8000 clock periods. The short-STROBE case counts the strobes that each sequencer takes at its own latch enable, since a second take of one pulse shows in no output. No part reads above its window's top, so the upper comparator's path is checked by the sequencer's unit bench and by tx_top, not here.

benches/reset_tb.sv powers the model and sequencer up with every logic pin unknown. It lowers RST_N with the clock stopped, runs the clock with RST_N low and the other pins still unknown, and then sets the pins idle and releases RST_N. After each step it counts the unknown outputs, which are TEST_PASS, TEST_FAIL and TEST_DONE, RFOUT and ATEST when they are not a number, and the sequencer's TEST_BIAS and four mux selects. The model turns an unknown select into an open gate, so ATEST alone would hide it. The test runs on the RTL and on a netlist that Yosys maps to sky130_fd_sc_hd cells, simulated with the kit's functional cell models, because RTL can hide an unknown state that gates carry. That netlist is the bench's own mapping, not the one from the OpenROAD flow.

Run both and print their counts:

```
make logic
```

It runs `python3 -m measure.logic_bench TABLE --work build/logic`, which compiles and runs both benches and prints `failures = N` and `unknown_outputs = N`, the second summed over the RTL and the gate netlist. It exits non-zero and prints no figure when a bench does not compile, does not reach its last line, or prints a line that cannot be read. signoff runs it once as the command bench logic, which has no corners. The run `signoff sim signoff/wold_tx.toml logic --corner tt --samples 0` gave 0 failures of 170 checks and 0 unknown outputs on both the RTL and the gate netlist, in under 2 s. These figures come from the model on the transistors' table at tt, and the run `make signoff` of revision b72bf81 gave the same. The planted fault tests/faults/sequencer_fail_not_sticky.patch makes TEST_FAIL follow the last strobe only, and the same bench then counts 1 failure.

## Model bench

The model bench draws the model's tables from the transistors at each corner and holds the model to them. It is the command bench `model` of signoff/wold_tx.toml, measure/model_bench.py. It simulates the whole transmitter as tx_power does, with the extracted pa_core and bias, the other blocks as schematics, the package, both matches and a 50 ohm source and load. PD is low from time zero, so ngspice starts from the operating point. The bench fails unless VG2 and the VDD_PA current hold within 1 % over the 40 ns before the drive. The drive then steps a 2.44 GHz tone from -26 to 0 dBm available in 1 dB steps of 20 RF cycles, with a time step of at most 1/40 of the RF period, and each step is read over its last 10 cycles. The bench writes the table pa_core.table into the run folder, in the model's format, and finds the transistors' OP1dB with measure.compression, as tx_power does.

The model must then agree with a transistor run that did not make its table. The bench runs pa_core a second time, the check sweep, from the same operating point. Its steps are 24 RF cycles long in place of 20, each read over its last 12 cycles. The four lowest steps, -26 to -23 dBm, make the flat reference. The drive then jumps to 3 dB below the table sweep's compression drive, rounded to 0.25 dB, and climbs in 0.5 dB steps to 1.5 dB below it, in 0.25 dB steps to 1.5 dB above it and in 0.5 dB steps to 2.5 dB above it. The jump and the slower climb through compression would show any memory that the table's steps could not hold. The bench fails unless the check sweep's gain falls 1 dB among those steps, and it drops any of them that would fall among the flat steps, as for a part that compresses early.

The bench repeats the table sweep for the body-tied twin, at the same level of extraction. The twin is a copy of the run's netlist, cells_bodytied.spice, in which a zero-volt source inside pa_core joins body, M2's isolated p-well, to x, its source, across R_SB. The bench stops when pa_core, either node, R_SB between them or M2 on them is missing. After the runs it checks that the twin's body stays on its source while pa_core's body swings. It then runs the model on both tables with measure.model_run and prints these figures:

| Figure | Meaning | Row |
|---|---|---|
| imd3_dbc | IMD3 of the model on pa_core's table, two tones 2 MHz apart at 0 dBm each | imd3, imd3_tt |
| op1db_error_db | Model OP1dB less the check sweep's OP1dB, as a magnitude | model_agreement |
| interpolation_error_db | Model OP1dB less the OP1dB of the sweep that wrote its table, as a magnitude | model_interpolation |
| imd3_advantage_db | The twin's IMD3 less pa_core's, positive when R_SB helps | imd3_vs_bodytied (stretch) |
| transistor_gain_db, transistor_op1db_dbm | Small-signal gain and OP1dB of the table sweep | |
| check_gain_db, check_op1db_dbm | Small-signal gain and OP1dB of the check sweep | |
| model_gain_db, model_op1db_dbm | The same figures of the model on pa_core's table | |
| bodytied_gain_db, bodytied_op1db_dbm, bodytied_imd3_dbc | The twin's transistor gain and OP1dB, and its model IMD3 | |
| vg2_hold_pct, stage_hold_pct | Largest departure of VG2 and the VDD_PA current from their means over the quiet stretch of any of the three runs | |
| body_source_ratio | Fundamental amplitude of M2's body against that of its source X, \|v(body)\| / \|v(x)\| at 2.44 GHz, over the second half of the table sweep's first step whose gain has fallen at least 1 dB | |
| body_drain_ratio | \|v(body)\| / \|v(out)\| at 2.44 GHz over the same step, with OUT pa_core's drain | |

The bench exits non-zero when ngspice fails, the bias moves before the drive, the gain never falls 1 dB, the body tie does not land or the model gives no figure. Run it at one corner with `signoff sim signoff/wold_tx.toml model --corner tt --samples 0`. The unit test `test_table_with_memory_fails_agreement` tabulates an amplifier whose compression follows its drive with a lag of 6 RF cycles, in steps of 3 cycles. Its table compresses 1.4 dB late, and the check sweep's error passes the row's 0.5 dB.

The twin's sweep stays in this bench, because the stretch row reads imd3_advantage_db from it and benches share no results. The planted fault on the model's IMD3 is aimed at imd3_tt, so that it reruns the bench at tt alone.

The figures below come from the CI run of revision 0830328, with the four-finger replica and the well junction in the extracted core. The transistor figures come from the extracted pa_core and bias, and the IMD3 and model figures from the model on the tables of the same run. The body ratios are fundamental amplitudes at 2.44 GHz over the second half of the first table step whose gain has fallen 1 dB, body against X (body_source_ratio) and body against the drain (body_drain_ratio).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| IMD3, model (imd3) | at most -30 dBc | -41.46 dBc | -38.16 dBc | -40.60 dBc | -43.27 dBc | -40.12 dBc |
| OP1dB error, model against the check sweep (model_agreement) | at most 0.5 dB | 0.007 dB | 0.012 dB | 0.018 dB | 0.001 dB | 0.017 dB |
| OP1dB error, model against its table's sweep (model_interpolation) | at most 0.1 dB | 0.006 dB | 0.003 dB | 0.014 dB | 0.012 dB | 0.013 dB |
| IMD3 advantage over the twin (imd3_vs_bodytied, stretch) | at least 3 dB | 1.09 dB | 1.19 dB | 0.73 dB | 1.07 dB | 1.24 dB |
| Transistor gain | | 16.28 dB | 14.62 dB | 16.30 dB | 17.41 dB | 16.28 dB |
| Transistor OP1dB, table sweep | | 10.08 dBm | 8.72 dBm | 9.71 dBm | 10.60 dBm | 9.73 dBm |
| Transistor OP1dB, check sweep | | 10.10 dBm | 8.73 dBm | 9.75 dBm | 10.62 dBm | 9.76 dBm |
| Model OP1dB | | 10.09 dBm | 8.72 dBm | 9.73 dBm | 10.61 dBm | 9.75 dBm |
| Twin OP1dB, transistors | | 9.94 dBm | 8.39 dBm | 9.61 dBm | 10.58 dBm | 9.59 dBm |
| Twin IMD3, model | | -40.36 dBc | -36.97 dBc | -39.87 dBc | -42.20 dBc | -38.88 dBc |
| body_source_ratio | | 0.919 | 0.834 | 0.920 | 0.990 | 0.919 |
| body_drain_ratio | | 0.235 | 0.237 | 0.224 | 0.245 | 0.250 |

VG2 and the VDD_PA current held within 0.0001 % over the quiet stretch of every run, and every table sweep ran 5.1 to 6.6 dB of drive past its compression point. The check sweeps agree with the table sweeps within 0.03 dB of OP1dB, so the 20-cycle steps show no memory that the model misses.

With the well junction in the extracted netlist in place of the fixed 280 fF, the model bench of revision 04d0373 on this machine gave the figures below, beside those of the same bench on d6e44d2. The junction moves no figure by more than 0.2 dB. At compression the body's fundamental is 0.92 of X's and 0.24 of the drain's at every corner run, so body less source swings about 86 mV. doc/design_notes.md, section Self-biasing resistor, gives three attempts at the stretch row.

| Figure | tt, before | tt | ss_cold, before | ss_cold | ff_hot, before | ff_hot |
|---|---|---|---|---|---|---|
| IMD3 advantage over the twin | 1.20 dB | 1.23 dB | 0.62 dB | 0.80 dB | 1.40 dB | 1.33 dB |
| IMD3, model | -41.62 dBc | -41.61 dBc | -40.58 dBc | -40.64 dBc | -40.19 dBc | -40.30 dBc |
| Twin IMD3, model | -40.42 dBc | -40.39 dBc | -39.96 dBc | -39.85 dBc | -38.80 dBc | -38.97 dBc |
| Transistor gain | 16.46 dB | 16.46 dB | 16.46 dB | 16.48 dB | 16.49 dB | 16.44 dB |
| Transistor OP1dB, table sweep | 10.10 dBm | 10.10 dBm | 9.70 dBm | 9.73 dBm | 9.79 dBm | 9.80 dBm |
| Twin OP1dB, transistors | 9.99 dBm | 9.99 dBm | 9.64 dBm | 9.61 dBm | 9.57 dBm | 9.65 dBm |
| body_source_ratio | | 0.918 | | 0.918 | | 0.919 |
| body_drain_ratio | | 0.236 | | 0.225 | | 0.252 |

The stretch row misses at every corner. At 6 dBm of output, the peak of two tones at 0 dBm each, pa_core's gain has fallen 0.24 dB and its phase has moved -0.92 degrees at tt, against 0.25 dB and -1.31 degrees for the twin. R_SB improves AM-PM at that level and leaves AM-AM nearly as it is, and the model gives 1.2 dB less IMD3 for it.

The table of the tt run is kept as tests/cases/pa_core_tt_table.txt for the logic bench. The planted fault output_coil_decimal, in tests/faults, gives the output coil 38.7 nH in place of 3.87 nH. A copy of the project with the patch applied ran the model bench at tt, ss_hot and ff_cold, and missed imd3 with -20.22, -18.48 and -20.06 dBc, because the transistors' OP1dB fell to 0.64, 1.19 and -0.54 dBm. It was not run at ss_cold and ff_hot. With the check sweep in place, a copy of the work tree before d88ac6d with the patch applied ran the model bench at tt: imd3 was -20.22 dBc again, the check sweep found 0.63 dBm against the table sweep's 0.64 dBm, and model_agreement held at 0.009 dB, so the bench still prints every figure for a part that compresses early. In the CI run of d88ac6d the fault failed imd3_tt.

Run two tones on the transistors at tt against the model, outside CI, and write the result into two_tone/record.md, failures too:

```
make two-tone
```

The command runs the single-tone sweep of pa_core at tt, runs the model on its table, and sets the EMF of each tone from the table for 0 dBm of output. The tones sit at 2.440 and 2.442 GHz, so that a 500 ns DFT window after 200 ns of drive holds whole periods of both tones and both third-order products. A second run corrects the drive when the first misses 0 dBm by more than 0.05 dB. In the record of commit 3dea6d2 the transistors gave -41.45 dBc at -0.01 dBm a tone after two runs, and the model gave -41.62 dBc, 0.17 dB below them. The whole target took 11 minutes on one thread.

Run the same on the body-tied twin, written as the model bench writes it, into two_tone/record_bodytied.md:

```
make two-tone-bodytied
```

With the well junction, pa_core gave -41.45 dBc and the twin -40.34 dBc at -0.01 dBm a tone, 1.11 dB apart on the transistors, against 1.23 dB from the model. Each target took about 9 minutes on one thread.

Run the same pair on each of the three attempts at the stretch row that the design notes describe, three runs at once, and collect their figures into two_tone/attempts.md, failures too:

```
make -j3 two-tone-attempts
```

The target writes each attempt's changed netlist or bench conditions and its own copy of the two-tone configuration under build/attempts. Each run writes its record there with `--record PATH`, so the committed records stay as they are. Without the option, measure/two_tone.py writes two_tone/record.md or two_tone/record_bodytied.md as before. In the record of revision 59e3c1b every run gave its figures. pa_core's advantage over the twin on the transistors was 1.15 dB with 0.7 times the reference current, 1.12 dB with R_SB four times longer and 6.94 dB with 3.6 pF from the body to VSS_PA, against 1.11 dB today. In the last attempt pa_core itself gave -41.31 dBc, and the whole gain came from a twin made worse, as the design notes explain. The six runs took 19 minutes, three at once on one thread each, with another sign-off run on the same eight cores.

## Self-biasing resistor

R_SB ties M2's isolated p-well to its source X through about 4 kohm, as in section II.B of "Ka-band CMOS Power Amplifier with Self-Biasing-Resistor". The stretch row imd3_vs_bodytied asks IMD3 at least 3 dB below the body-tied twin at every corner, and it is out of reach for this cascode. At 2.44 GHz R_SB stands far above the body's reactance, so it plays no part at the carrier, and a four times longer R_SB changed no figure by more than 0.01 dB. With the well junction in the extracted netlist, the body follows X at 0.83 to 0.99 of X's fundamental and 0.22 to 0.25 of the drain's (model bench, CI of 0830328), so the body less its source swings only about 86 mV at tt. That swing moves M2's threshold, but M2 as a cascode sets little of the stage's distortion, which comes mostly from M1's transconductance and the drain's swing into the load. Holding the body still with 3.6 pF to VSS_PA raised body less source to 311 mV and moved pa_core's IMD3 by less than 0.2 dB, and its apparent advantage of 6.9 dB came from a twin made worse, since the twin's tie puts that capacitor on X. A lower class-AB point cost OP1dB at ss_hot (7.50 dBm with 0.7 times the reference current). The design therefore keeps today's R_SB and bias. The advantage is 0.73 dB (ss_cold) to 1.24 dB (ff_hot) in the model, and 1.11 dB on the transistors at tt (two_tone/record.md and two_tone/record_bodytied.md). doc/design_notes.md, section Self-biasing resistor, records the three attempts with their model and two-tone figures, and signoff/pending lists the row with its best figure.

## Power core

doc/pa_core_layout.md describes the drawn core. Three of its checks run outside CI, each as a make target that writes a committed record, failures too.

### Wiring resistance

The signed benches simulate pa_core as Magic's capacitive extraction. Run the core's AC deck, benches/pa_core_ac.sp, at tt on signoff's capacitive and resistive extractions and on the merged netlist with the wiring resistance lumped onto it, and write wiring/record.md with the gain, Zin and the resistance of every path of the core's nets:

```
make wiring
```

R_IN and R_DAMP are drawn wide with four rows of head contacts, M1's fingers are contacted at both ends, and M2's gate lines are joined at both ends. The record of this revision's layout gives the figures below at tt. The design target of 0.5 dB between the two extractions is missed by 0.63 dB, because the source, drain and contact resistance that is left is real (the kit's device cards hold too little series resistance to contain it). The benches therefore still miss the wiring resistance, and signoff/pending lists this.

| Netlist | Gain at 2.44 GHz | Zin at 2.44 GHz |
|---|---|---|
| Capacitive extraction | 16.25 dB | 67.5 - j94.5 ohm |
| Resistive extraction, finger by finger | 15.11 dB | 67.7 - j102.4 ohm |
| Merged, lumped resistance | 15.03 dB | 71.5 - j97.6 ohm |

### Replica mismatch

M1R is four of M1's fingers, in two pairs that each share a drain between two of M1's source strips, a quarter and three quarters along M1's row. The bias block feeds it about 700 uA. Run pa_core_dc with 100 fixed-seed mismatch samples at tt on the extracted core and bias, and add a row to mismatch/record.md:

```
make replica-mismatch
```

| Design | sigma(I_Q) | I_Q mean | I_Q range | Replica current spread |
|---|---|---|---|---|
| One-finger replica, earlier mirror | 5.03 % | 18.43 mA | 16.16 to 20.41 mA | 3.15 % |
| Four-finger replica, this revision | 2.35 % | 18.33 mA | 17.27 to 19.26 mA | 1.00 % |

The design target is 3 %. pa_core_dc runs the extracted core on the extracted bias block, with IREF from a 20 uA reference and the PD pin low, so its I_Q agrees with tx_idle's.

### Rated input drive

The datasheet rates the input drive at -1 dBm available. tx_power's sweep ends there, and its figure rated_stress_ratio holds the worst terminal voltage of every rated device over every step up to that drive. The project row rated_drive_stress holds it at 1.0 or below at every corner. The rating holds only with the supplies up and the bias enabled and settled, because drive while the bias is off, or before it has settled after the enable edge, takes M1's gate-to-drain voltage past its 1.8 V rating at the cold corners.

## Running it

You need the machine's tools: ngspice 45, xschem, Magic, Icarus Verilog, Verilator for lint, the SKY130 kit under PDK_ROOT, OpenROAD-flow-scripts under FLOW_HOME with OpenROAD, Yosys and KLayout, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on this machine. The project uses `signoff` as its sign-off tool and writes no check of its own for what it judges. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

Run the whole circuit at the typical corner, started by the sequencer, and print its figures:

```
make main
```

Run the tests, which build the netlists, the layouts and the sequencer, test the measurement code and the sequencer, run `signoff run` whole on signoff/wold_tx.toml, signoff/pa_core.toml and signoff/bias.toml and print signoff/pending:

```
make test
```

CI of revision 0830328, which calls `make test`, took 23 minutes 58 seconds and 146.8 CPU-minutes on a clean clone on eight cores, within the 30 minutes that CI aims at and the 180 CPU-minutes that let a 2-core machine finish inside CI's 120 minutes. A 100-sample replica mismatch run on two threads shared the machine for about 5 minutes of it. CI of revision d88ac6d took 18 minutes 33 seconds and 117.4 CPU-minutes on the same kind of machine, and c664523 20 minutes 13 seconds and 128.9 CPU-minutes. .ci/run prints both figures when it exits. In the run of d88ac6d the detector bench took 37 of its CPU-minutes over 13 runs, tx_top 28 over 5, tx_power 19 over 13 and the model bench 17 over 5. doc/ci_time.md gives each bench's time and figures at tt before and after the changes that cut CI from 88 minutes and 483 CPU-minutes. The longer sweeps that no row needs run outside CI as make targets whose results are committed, failures too: `make crossings`, `make two-tone`, `make two-tone-bodytied`, `make -j3 two-tone-attempts`, `make wiring`, `make replica-mismatch` and `make lowered-supply`.

Draw the datasheet's curves from the folders of the last `make signoff` (this installs Matplotlib into the venv, which CI does not need):

```
make plots
```

Run each bench once at the crossings beyond the sign-off corners, outside CI, and write their figures and failures into crossings/record.md. It takes about 40 minutes on eight cores:

```
make crossings
```

Rerun one bench with `python3 -m measure.crossings --bench tx_idle`, which keeps the other benches' sections and the revision that ran them. In the committed record every bench gives its figures at the four crossings with the reference present, and every row's limit holds there. The worst are OP1dB at 8.51 dBm with slow transistors and low passives, the stress ratios at 0.92 with fast transistors and high passives, and VG2 settled at 0.38 us with VDDA above VDD_PA. With IREF open at ff_hot the bias stays off by design, so V_X sits at 0.255 V and the self-test fails. The posts of tx_power, tx_idle and the detector then stop, because there is no supply power for PAE, no settling to time and no detector output to trim against. The record keeps those failures as they were printed.

## Bias layout

The bias block is drawn by layout/bias.tcl, a Magic script that places the kit's own device generators in bands and joins them with straight wires. Each band has a tap strip below its devices and a channel of second-metal tracks above them, one track for each net. Nets that leave their band, and every port, run on third-metal trunks at the right edge, where the ports are labelled. The NMOS mirror and its cascodes, and the PMOS mirror with its seven replica units and their cascodes, are split into equal units that are interdigitated about the centre of their band with a dummy at each end. A device is split by the number of times it is named over all bands, so the long NMOS mirror units fill two bands, each centred on M_N_PMOS. Each n-well holds the PMOS devices of one supply. The hold driver's PMOS sits beside the divider switch in the VDD_PA well, apart from the VDDA wells, and M_SHIFT_CAP sits beside M_SHIFT_N in the NMOS switch band. The devices, their sizes and terminals, and the order of the units stand in two tables at the top of the script, so a change to the circuit is made there.

![Bias layout](doc/bias_layout.png)

The transmitter's benches simulate the bias block as `make extraction` writes it into build/extracted/bias_merged.spice. signoff extracts the drawn block with Magic, and measure/fingers.py then merges the fingers of each device into one instance of the schematic's name with mult set to its finger count, as for pa_core. Parallel devices of the schematic, such as the seven replica units, share the fingers on their nets, and each merged device keeps the mean of its fingers' own junction areas and perimeters, so their totals are those drawn. The twelve dummies with every terminal on one net are dropped, and every wiring capacitor stays. The netlist has 64 transistors in place of 183. At tt tx_idle then ran in 45 s in place of 104 s and tx_power in 87 s in place of 121 s, each with other runs on the same cores. signoff/bias.toml still signs the block off on signoff's own extraction, finger by finger. The mismatch samples then draw one value for each schematic device rather than each finger, which the kit's scaling with mult should make equivalent in spread.

Draw both layouts into build/gds and redraw their pictures, then sign the bias block off with DRC in KLayout and Magic, LVS in netgen and the start bench on the extracted netlist:

```
make layout picture
signoff run signoff/bias.toml
```

The start bench, benches/bias_start.sp, lowers PD at 0.2 us and loads VG1 with the replica diode, gate network and bypass of pa_core, and VG2 with the damped bypass and M2's gate. The start bench's replica diode has M1R's four fingers. The figures below come from the extracted layout, in the CI run of revision 0830328 (`signoff run signoff/bias.toml`), which ended SIGNOFF PASS, with the NMOS mirror at L 2. The bench ran on the netlist that Magic extracted with wiring capacitance and no wire resistance, at the five corners.

| Figure | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Cell area | | 28,908 um2 (177.4 um x 162.8 um) | | layout |
| Wiring capacitance | | 2,782 fF | | extracted layout |
| DRC, KLayout and Magic | no error | no error | | layout |
| LVS, netgen | match | 70 devices and 16 ports match | | extracted layout |
| IREF pin voltage, settled (iref_compliance) | at most 1.3 V | 1.124 V | ss_cold | extracted layout |
| Replica current into M1R | | 697.0 to 700.6 uA | ss_cold, ff_hot | extracted layout |
| VG2 and the replica current within 1 % of their final values, from the PD edge (bias_settle) | at most 0.5 us | 0.396 us | ss_hot | extracted layout |

The settling bar is the transmitter's bias_settle row, half the sequencer's 1.0 us settle count. VG2 is always the later of the two. The table below sets the extracted layout against the schematic, which ran as `signoff sim signoff/bias.toml bias_start --schematic` at each corner. The release is the time from the PD edge until HOLD falls through 1.0 V and closes the divider switch.

| Corner | Release, schematic | Release, extracted | VG2 settled, schematic | VG2 settled, extracted |
|---|---|---|---|---|
| tt | 0.092 us | 0.139 us | 0.278 us | 0.325 us |
| ss_hot | 0.105 us | 0.160 us | 0.343 us | 0.399 us |
| ss_cold | 0.111 us | 0.164 us | 0.336 us | 0.390 us |
| ff_cold | 0.076 us | 0.117 us | 0.217 us | 0.259 us |
| ff_hot | 0.066 us | 0.109 us | 0.216 us | 0.260 us |

The table above ran with the NMOS mirror at L 4 (revision 687d664). With the mirror at L 2 the extracted release took 0.141, 0.157, 0.160, 0.125 and 0.121 us and VG2 settled in 0.328, 0.396, 0.387, 0.269 and 0.272 us at tt, ss_hot, ss_cold, ff_cold and ff_hot (CI of 0830328). The schematic was not rerun at L 2.

VG2 settles 42 to 56 ns later on the extracted layout, and the delay is mostly in the release, since VG2 settles in about the same time after HOLD falls. It comes from the wiring capacitance of the enable and release chain, whose drivers are small, and of the larger mirror nodes. The replica current settles within 0.293 us on the extracted layout and 0.225 us on the schematic, both worst at ss_hot. The wiring capacitor breakdown of the earlier layout, in which the release was 0.055 us with no wiring capacitance, was not repeated for this one.

## Sequencer layout

The test sequencer is placed and routed by the stock OpenROAD-flow-scripts flow on its sky130hd platform. Its design folder, flow/test_sequencer, holds a config.mk and a constraint.sdc, as the flow's own design folders do. The flow reads rtl/test_sequencer.sv with its own Verilog reader and runs CLK at 32 MHz (31.25 ns). It repairs and times two corners of the cell library, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), which bound the 1.6 to 1.95 V of VDDD. The SDC derates every delay by 5 %, early by 0.95 and late by 1.05.

TEST_EN, STROBE, TSEL and the comparators' CMP_HI and CMP_LO have no phase to CLK, and each meets a two-flop synchroniser. The SDC still times them against CLK with an input delay of a fifth of the period, which keeps the wire from each pin to its first stage short. RST_N is timed in the same way. The tester releases it while TEST_EN is low, and until TEST_EN has passed its synchroniser every output stays low and every register is reloaded each cycle, so a release near a CLK edge costs at most one cycle. The outputs carry an output delay of a fifth of the period and a 10 fF load.

Run the flow in build/flow and print its figures:

```
make flow
```

measure/flow.py runs the flow one step at a time on two threads, then the platform's KLayout DRC, and reads the flow's own reports. The slacks come from the final report's metrics, where OpenSTA takes the worst over both corners, and the script fails unless that report loaded both corners and an SDC with the derate. The violations are those that the detailed router left plus the items of the KLayout DRC. The script fails, and prints no figure, when a step fails or a report is missing or cannot be read. signoff runs the same script as the bench flow, in its own run folder.

The figures below come from the run `signoff sim signoff/wold_tx.toml flow --corner tt --samples 0` of this revision, on the routed layout with OpenRCX's extracted parasitics. The flow took 80 s on two threads, DRC included, on a machine shared with other runs. An OpenSTA session on the final database and SPEF, one corner at a time with the same SDC, gave the same worst slacks.

| Figure | Limit | Result | Where |
|---|---|---|---|
| Worst setup slack, both corners, 5 % derate (flow_setup) | at least 0 ns | 21.546 ns | slow corner, to the output MUX_SEL[0] |
| Worst hold slack, both corners, 5 % derate (flow_hold) | at least 0 ns | 0.210 ns | fast corner, between the two stages of a synchroniser |
| Detailed-routing and DRC violations (flow_route) | at most 0 | 0 | |
| Cells, fillers aside | | 126: 27 flip-flops, 51 gates, 16 buffers (15 of them at the ports), 4 in the clock tree and 28 taps | |
| Core | | 2,297 um2, 54 % of it cells | |

![Sequencer layout](doc/test_sequencer_layout.png)

The picture is drawn by layout/picture.py from the flow's GDS. Redraw it, which runs the flow when its inputs have changed, with:

```
make doc/test_sequencer_layout.png
```

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf schematics: pa_core, pa_core_bodytied, bias, detector, comparator, test_mux |
| spice | Levels above the leaves: coil, match_in, match_out, well_junction, test_sequencer, wold_tx |
| rtl | The test sequencer in SystemVerilog, its co-simulation wrapper and the real-number model |
| flow | The sequencer's design folder for OpenROAD-flow-scripts |
| benches | ngspice decks: tx_power, tx_sparam, tx_idle, tx_top, test_mux, and bias_start for the bias block alone, the model's Icarus harness model_tb, the logic bench logic_tb and the reset test reset_tb |
| layout | Magic scripts of the pa_core and bias layouts and the script that draws their pictures |
| measure | Measurement code that the benches call: compression, stability, stress, detector law, the model's runner, the model bench, the two-tone run and its attempts, the logic bench runner, the flow script, the finger merge and well junction of the extractions, the lumped wiring resistance, the wiring comparison and the replica mismatch run |
| tests | Tests of the measurement code, the flow script's report reading, the sequencer's and the model's unit benches, and their written inputs in tests/cases |
| signoff | The sign-off configurations (wold_tx for the whole transmitter, pa_core and bias for the drawn blocks), the locked limits and the pending list |
| crossings | The crossing configuration and its committed record |
| two_tone | The two-tone configuration and its committed records, of today's design and of the attempts at the body-tied stretch row |
| wiring | The configuration of the wiring comparison and its committed record |
| mismatch | The committed record of the replica mismatch runs |
| doc | Design review table, design notes, the CI time record, the pa_core layout guide and the layout pictures |
