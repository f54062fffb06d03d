# wold-tx datasheet

wold-tx is a 2.44 GHz class-AB power-amplifier macro on SKY130 for the 802.15.4 and BLE transmitter of a sensor-node chip. It delivers at least 8 dBm at 1 dB compression into 50 ohm from a 2.5 V rail. The power stage is a single-ended cascode of an nfet_01v8 common-source device and an nfet_g5v0d10v5 common-gate device. The common-gate device sits in its own p-well in deep n-well, with its body tied to its source through a 4 kohm res_high_po self-biasing resistor (Ka-band CMOS Power Amplifier with Self-Biasing-Resistor, section II.B). At 2.44 GHz the body follows the node between the two devices at about 0.92 of its swing, and the part it does not follow moves the common-gate device's threshold through the body effect. That resistor is the only linearizer, and it costs no current. A detector, two comparators, an analog test mux and a small sequencer let a production tester check the gain and the compression without an RF power meter.

## Functions

| Block | Function |
|---|---|
| pa_core | Cascode power stage with the replica M1R, the gate networks and the bypasses of VG1 and VG2, drawn |
| match_in, match_out | L-section matches of lumped coils of Q 10 and MIM capacitors, outside the drawn core |
| bias | Reference mirrors, the class-AB gate bias VG1, the cascode gate divider VG2 on VDD_PA and the power-down switches, drawn |
| detector | Source-follower envelope detector at RFOUT, read against a matched replica follower |
| comparator | Two continuous-time comparators of DET against VTH_HI and VTH_LO |
| test_mux | Four thick-oxide transmission gates from DET, REP, VG1 and VG2 to ATEST |
| test_sequencer | Synchronisers, settle count, strobe sampling and latched results, placed and routed in sky130_fd_sc_hd |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | RF | 50 ohm drive at 2.44 GHz, DC-blocked on chip |
| RFOUT | output | RF | 50 ohm load, DC-blocked on chip |
| VDD_PA | supply | 2.375 to 2.625 V | Power-stage drain supply through match_out, and the VG2 divider |
| VDDA | supply | same rail as VDD_PA | Bias, detector, comparators and mux, at most 50 mV above VDD_PA, up together with VDD_PA or with PD high |
| VDDD | supply | 1.60 to 1.95 V | Logic and the comparators' output stages |
| VSS | ground | | Bias, test path, M2's gate bypass and the output bypass |
| VSS_PA | ground | | M1's sources, its replica, VG1's bypass and the snubber |
| IREF | input | current | 20 uA into the pin, from a reference whose compliance reaches VDDA |
| PD | input | VDDD logic | Power-down, high to turn every analog current off |
| TEST_EN | input | VDDD logic | Starts the test sequence |
| CLK, RST_N | input | VDDD logic | Sequencer clock (32 MHz) and reset, low active |
| STROBE | input | VDDD logic | Tester strobe, with no phase to CLK |
| TSEL0, TSEL1 | input | VDDD logic | ATEST selection |
| VTH_HI, VTH_LO | input | 0.2 to 0.95 V | Comparator thresholds |
| ATEST | output | analog | Test mux pad for a DC meter |
| TEST_PASS, TEST_FAIL, TEST_DONE | output | VDDD logic | Latched test result |

## Operating conditions

| Condition | Value |
|---|---|
| VDD_PA and VDDA | 2.375 to 2.625 V, VDDA at most 50 mV above VDD_PA |
| Supply order | VDDA up together with VDD_PA, or PD high until VDDA is up |
| VDDD | 1.60 to 1.95 V |
| Temperature | -20 to 85 C |
| IREF | 20 uA |
| RF source and load | 50 ohm |
| CLK | 32 MHz |
| ATEST load | 10 pF in parallel with 1 Mohm |

The supply order matters because, with PD low, a fast VDDA ramp after VDD_PA turns the VG2 divider on while VG1 is still low, and M2 lifts M1's drain past its 1.8 V rating. The 50 mV rule already keeps VDDA from coming up ahead of VDD_PA.

Every figure assumes the package below, which the benches place between ideal board supplies and the macro. Keep VSS and VSS_PA on separate bond wires and join them only on the board. If the bypass of M2's gate shares M1's source wire, the stage is unstable (K near 0.2 at tt).

| Package element | Value |
|---|---|
| VDD_PA bond wire | 1 nH in series with 0.1 ohm |
| VSS bond wire | 0.2 nH |
| VSS_PA bond wire | 0.2 nH, separate from VSS |
| VDDA, VDDD and the logic pins | ideal |

## Absolute maximum ratings

With the supplies up and the bias enabled and settled, every device stays within its voltage rating up to these limits at every corner of the specification. Drive at RFIN while the bias is off (PD high with TEST_EN low), or before the bias has settled after the enable edge, takes M1's gate-to-drain voltage past its 1.8 V rating at the cold corners, so keep the drive off then. The benches judged no condition beyond them, so operation past any of them is not covered.

| Rating | Limit | Basis |
|---|---|---|
| Input drive at RFIN, available from 50 ohm | -1 dBm, with the bias enabled and settled | tx_power starts from the enabled stage and steps up to this drive, and the row rated_drive_stress holds the worst terminal voltage of every device at or below its rating over every step at every corner |
| VDD_PA and VDDA | 2.625 V | the fast corners of the benches |
| VDDD | 1.95 V | the fast corners of the benches |
| Temperature | -20 to 85 C | the cold and hot corners |

The rated drive lies 3.9 dB (ss_hot) to 4.8 dB (ff_cold) above the drive at 1 dB compression, and every device stays within 0.96 of its rating up to it (CI of 0830328, extracted core and bias). Past it, M1's drain-to-source voltage is the first to pass its 1.8 V rating at the fast corners. In runs of tx_power on revision d6e44d2 with the sweep taken on to +3 dBm, extracted core and bias, M1 reached 1.00 of its rating at 0 dBm and 1.09 at +3 dBm at ff_hot, and 1.00 and 1.08 at ff_cold.

## Area

| Cell | Size | Area | Source |
|---|---|---|---|
| pa_core | 199.0 um x 76.1 um | 15,149 um2 | layout, extracted by signoff |
| bias | 177.4 um x 162.8 um | 28,908 um2 | layout, extracted by signoff |
| test_sequencer | 52.4 um x 52.4 um | 2,745 um2, 126 cells of which 27 registers | routed by the OpenROAD flow |

The detector, the comparators and the test mux are not drawn, and the matches are lumped coil models outside the drawn core, so they have no area here.

![pa_core layout](pa_core_layout.png)

![bias layout](bias_layout.png)

![test_sequencer layout](test_sequencer_layout.png)

## Results

The figures below come from one run, CI of revision 0830328 on a clean clone, which runs `signoff run` whole on signoff/wold_tx.toml, signoff/pa_core.toml and signoff/bias.toml. All three ended SIGNOFF PASS. The transistor benches ran at the five corners of the table below, through the package above, and the mismatch rows ran 8 fixed-seed samples at tt. pa_core and bias ran as their extracted layouts, with Magic's wiring capacitance and no wire resistance (which costs the core 1.1 dB of gain at tt, wiring/record.md), pa_core with the well junction, and the detector, comparators, test mux and the sequencer's gates ran as schematics. signoff's own table calls these rows met on the schematic for that reason. The model rows come from the real-number model on the tables that the same runs took from the transistors.

| Corner | Process | Supply | VDDD | Temperature | Passives |
|---|---|---|---|---|---|
| tt | typical | 2.5 V | 1.8 V | 27 C | typical |
| ss_hot | slow | 2.375 V | 1.6 V | 85 C | high |
| ss_cold | slow | 2.375 V | 1.6 V | -20 C | high |
| ff_cold | fast | 2.625 V | 1.95 V | -20 C | low |
| ff_hot | fast | 2.625 V | 1.95 V | 85 C | low |

| Figure | Limit | tt | Worst | Where | Origin |
|---|---|---|---|---|---|
| Small-signal gain at 2.44 GHz | at least 10 dB | 16.28 dB | 14.62 dB | ss_hot | extracted |
| Output 1 dB compression | at least 8 dBm | 10.08 dBm | 8.72 dBm | ss_hot | extracted |
| Output 1 dB compression, 8 mismatch samples | at least 8 dBm | | 9.93 dBm | tt, sample 1 | extracted |
| PAE at OP1dB | at least 15 % at tt | 20.52 % | 16.59 % | ss_hot | extracted |
| Voltage stress up to compression, share of rating | at most 1 | 0.713 | 0.826 | ff_hot | extracted |
| Voltage stress up to the rated drive of -1 dBm | at most 1 | 0.838 | 0.960 | ff_cold | extracted |
| Voltage stress from each enable edge, no drive at RFIN | at most 1 | 0.772 | 0.929, M1 drain to source | ff_cold | extracted |
| Voltage stress in power-down, no drive at RFIN | at most 1 | 0.766 | 0.922, M1 drain to source | ff_cold | extracted |
| Rollett K, 0.1 to 10 GHz | above 1 | 1.39 | 1.25 | ss_cold | extracted |
| Largest delta, 0.1 to 10 GHz | below 1 | 0.911 | 0.932 | ss_hot | extracted |
| S11, 2.40 to 2.48 GHz (stretch) | at most -10 dB | -15.1 dB | -13.8 dB | ss_hot | extracted |
| Quiescent power, power stage, bias and test path | at most 55 mW at tt | 48.1 mW | | | extracted |
| Power-down current, VDDA off included | at most 1 uA | 0.375 uA | 0.993 uA | ss_hot | extracted |
| Bias settled from the enable edge | at most 0.5 us | 0.331 us | 0.399 us | ss_hot | extracted |
| Detector error, 0 to 8 dBm, after the 27 C trim | at most 2 dB | 0.09 dB | 0.56 dB | ff_cold | schematic detector, extracted core |
| Detector error, 8 mismatch samples | at most 2 dB | | 0.15 dB | tt, sample 8 | schematic detector, extracted core |
| ATEST against the selected input, DET, REP, VG1 and VG2 | at most 5 mV | 2.12 mV | 3.64 mV | ss_hot | schematic mux, extracted core and bias |
| Output at -6 dBm drive, whole circuit | at least 4 dBm | 9.45 dBm | 7.82 dBm | ss_hot | extracted |
| Self-test, pass with drive and fail without | 1 | 1 | 1 | every corner | extracted |
| IMD3, two tones 2 MHz apart at 0 dBm each | at most -30 dBc | -41.5 dBc | -38.2 dBc | ss_hot | model on extracted tables |
| Model OP1dB against a second transistor sweep | at most 0.5 dB | 0.007 dB | 0.018 dB | ss_cold | model and extracted |
| IMD3 advantage over the body-tied twin (stretch, missed) | at least 3 dB | 1.09 dB | 0.73 dB | ss_cold | model on extracted tables |
| Logic bench, failed checks | 0 | 0 of 170 | | | model and sequencer RTL |
| Outputs unknown after reset | 0 | 0 | | | sequencer RTL and gate netlist |
| Setup slack, slow and fast corners, 5 % derate | at least 0 ns | | 21.55 ns | slow | routed sequencer |
| Hold slack, slow and fast corners, 5 % derate | at least 0 ns | | 0.210 ns | fast | routed sequencer |
| Routing and DRC violations | 0 | | 0 | | routed sequencer |

The power stage draws 17.2 mA (ss_cold) to 19.7 mA (ff_hot) of I_Q, 18.4 mA at tt, and I_Q spreads by 2.35 % (one sigma, 100 mismatch samples at tt, mismatch/record.md). The IREF pin sits at 1.12 V at most, at ss_cold. A two-tone run on the transistors at tt, outside CI, gives -41.45 dBc of IMD3 at -0.01 dBm a tone against the model's -41.62 dBc (two_tone/record.md, revision 3dea6d2).

## Curves

The curves come from the same run, drawn by doc/plots.py from the run folders that signoff left in that clone's build/signoff/wold_tx/spec (`make plots` draws them from the work tree's).

![Output power, gain and PAE against drive](power_sweep.png)

The stepped-drive sweep of tx_power at each corner, extracted core and bias. Gain is transducer gain against the available drive, and PAE counts the drive power.

![AM-AM and AM-PM](am_pm.png)

The tables of the model bench at each corner, for pa_core (solid) and its body-tied twin (dashed) at the same level of extraction. The phase is referred to the lowest step.

![S-parameters](s_parameters.png)

S11, S21 and Rollett K of tx_sparam through the package, extracted core and bias.

![Detector law and error](detector.png)

DET less REP as read through ATEST against the true output, and the error of the reading after the one-point trim at 27 C, schematic detector on the extracted core. The lines at plus and minus 2 dB are the limit.

## Test procedure

The tester runs the self-test with the sequencer. It needs a 50 ohm RF source at 2.44 GHz, a DC meter on ATEST and two DAC outputs on VTH_HI and VTH_LO.

1. Hold PD high and TEST_EN low, keep RFIN undriven until step 5, run CLK at 32 MHz, and release RST_N while TEST_EN is low.
2. Raise TEST_EN. The sequencer requests bias and counts 32 CLK cycles (1.0 us) before it takes a strobe, and the bias settles within 0.5 us.
3. Set TSEL to 1 and read REP on ATEST with no drive. Every mux gate stays open for 4 CLK periods after a new selection, so that ATEST discharges first.
4. Set each window from REP and the detector law, DET - REP = U ln I0(k A / U), where A is the peak amplitude at RFOUT, U is 53.6 mV and k is 0.447. The small-drive window spans -4 to 12 dBm of output and the function-drive window spans 6 dBm up to the 0.95 V pin limit.
5. Drive -12 dBm of available power, set the small-drive window, and strobe. Keep STROBE high and low for at least 3 CLK periods, and read the results 5 CLK periods after the rising edge.
6. Drive -6 dBm, set the function-drive window, strobe and read again.
7. Turn the drive off and read TEST_PASS and TEST_FAIL. TEST_FAIL stays set from any failed strobe until TEST_EN falls. With the drive off, lower TEST_EN to clear the results and return the bias to PD.

Wait the 5 CLK periods after each strobe and do not wait for TEST_DONE, which stays high from the first strobe.

## Limits

These are the limits of this revision, as its runs show them.

- OP1dB at ss_hot is 8.69 dBm on the extracted core. The limit of 8 dBm holds, but the design aimed at 9 dBm there and does not reach it.
- The self-biasing resistor lowers IMD3 by 0.6 to 1.4 dB against the body-tied twin, short of the 3 dB stretch goal. At 0 dBm a tone it mostly improves AM-PM, and AM-AM is nearly that of the twin.
- The self-test judges the output at two drives, not OP1dB itself. With VDD_PA and VDDA lowered at tt, it passes a part whose OP1dB is 4.4 dBm and fails one at 2.1 dBm (crossings/lowered_supply.md), so it tells a part that is more than about 4 dB short from a good one. The function-drive window starts 2 dB below the 8 dBm limit to cover the detector's 2 dB budget, while the detector's measured error is at most 0.57 dB.
- The detector, the comparators and the test mux are not drawn. Their figures come from schematics with estimated wire loads.
- Extraction is capacitance only. Wire resistance and inductance are not extracted, and the VG2 route is the only route whose inductance the benches add (0.5 and 1 nH in tx_sparam).
- The matches use lumped coil models of Q 10 and are not drawn. The output match loses about 0.87 dB at tt, against the 0.6 dB that the plan allowed, because the drain capacitance is 0.44 pF.
- The model has no memory, supply dependence, temperature, harmonics or noise. Its IMD3 comes from the static AM-AM and AM-PM of the corner's table. A two-tone run on the transistors at tt gives -41.45 dBc against the model's -41.62 dBc (two_tone/record.md).
- No noise figure is given. ngspice's devices are silent in transient and the benches run no noise analysis.
- Every figure assumes the package above. A shared ground wire for M1's source and M2's gate bypass makes the stage unstable.
