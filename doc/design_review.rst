Design review
=============

The plan was reviewed before any design work by reading it against the specification and the locked limits, working concrete cases through it by hand. These tables keep each failing case that held, its severity, the fix that the design carries, and the test or run that covers it.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At ss_hot with R_opt of 120 to 150 ohm the drain can only fall to V_X plus about 0.2 V, so OP1dB lands at 6.1 to 7.7 dBm.
     - high
     - R_opt of 85 to 100 ohm, V_X 0.8 to 1.0 V at tt, M2 sized for about 0.3 V of overdrive at the 30 mA peak. The swing budget is set at ss_hot.
     - ``op1db`` row of tx_power at ss_hot, run at every corner now.
   * - 2
     - With IREF missing, or while VG1 lags VG2 at enable, M2 carries only M1's leakage and V_X settles near VG2 less Vth2, 1.9 to 2.0 V at the ff corners, above M1's rating.
     - high
     - The VG2 divider top closes only once VG1 passes about 0.4 V.
     - tx_idle enables the bias three times, twice from PD and once from TEST_EN, and its ``startup_stress`` row judges every rated device from each enable edge at every corner. The IREF-open crossing at ff_hot, in crossings/record.md, holds V_X at 0.255 V with the stage off.
   * - 3
     - VG2 taken from VDDA while the drain headroom follows VDD_PA. With VDD_PA at 2.375 V and VDDA at 2.625 V, OP1dB falls about 1.35 dB.
     - high
     - The VG2 divider hangs from VDD_PA, and VDDA is declared the same rail.
     - Crossing run with VDDA 50 mV above VDD_PA at ss_hot, in crossings/record.md. OP1dB is 8.69 dBm there and every bench gives its figures.
   * - 4
     - Judging the V_X peak at ff_cold misses ff_hot, where Vth2 is about 0.15 V lower and V_X peaks about 0.13 V higher.
     - medium
     - The V_X target of 1.6 V is set at ff_hot.
     - ``voltage_stress`` row of tx_power at ff_hot, run now. tx_power also prints ``vx_peak_v``.
   * - 5
     - At ss_cold a stacked diode cascode puts the IREF pin above VDDA, a thick-oxide transmission gate passes nothing from about 1.05 to 1.4 V, and a PMOS-input comparator accepts at most about 0.9 V.
     - medium
     - Low-voltage cascode mirrors, REP near 0.35 V, DET at most 0.9 V, PMOS-input comparators, and no node read by the mux or the comparators between 0.95 and 1.5 V.
     - ``detector`` row at ss_cold, read through ATEST, and ``iref_v`` printed by tx_idle at every corner.
   * - 6
     - The match_out loss budget ignored the drain capacitance that the shunt coil resonates and the coil's DC drop.
     - medium
     - A 0.6 dB budget at 85 to 100 ohm with the drain capacitance, and 0.1 V of coil drop counted in the swing.
     - ``match_out_loss_db`` printed by tx_power.
   * - 7
     - No bench showed that PD cuts the current. PD passed only through synthesised logic, and the comparators' inner nodes floated in power-down.
     - medium
     - PD enters the bias block's own enable gate, and the comparators clamp their inner nodes in power-down.
     - ``powerdown`` row of tx_idle, driven from the real PD pin with CLK stopped, from both comparator states.
   * - 8
     - One drive and one wide window let a part 2 dB short on OP1dB latch TEST_PASS.
     - medium
     - TEST_FAIL is sticky over the strobes of one TEST_EN, and the tester strobes at a small drive and near compression, each with its own window. The test's resolution is the detector's error.
     - ``self_test`` row of tx_top, which strobes at two drives and once without drive. ``make lowered-supply`` records tx_power and tx_top at tt with VDD_PA and VDDA lowered to 2.2, 2.0, 1.9 and 1.8 V in crossings/lowered_supply.md. The test passes the part at 1.9 V, whose OP1dB is 4.4 dBm, and fails it at 1.8 V (2.1 dBm), so its resolution on OP1dB is about 4 dB rather than the detector's 2 dB. The datasheet says so.
   * - 9
     - The BIAS_ON level shifter kept its state when VDDD dropped, so the PA kept drawing about 10 mA in sleep.
     - medium
     - The shifter falls to off when both of its inputs sit at 0 V.
     - ``powerdown`` row of tx_idle, case with VDDD removed.
   * - 10
     - The replica M1R sits at Vds = VG1 while M1 sits at V_X, so I_Q comes out about 11 % low at ss_cold and 10 % high at ff_hot.
     - medium
     - I_Q is printed at every corner. A cascode on the replica follows only if the spread costs the compression margin.
     - ``iq_ma`` printed by tx_idle at every corner.
   * - 11
     - The body-tied comparison mixed levels of extraction, so the IMD3 difference held extraction effects as well as the technique.
     - low
     - The twin is made by shorting M2's body to its source in the very netlist that the model bench simulates.
     - ``imd3_vs_bodytied`` (stretch) row of the model bench, which ties the body with a zero-volt source across R_SB in the extracted netlist of each run and checks that the twin's body no longer moves.
   * - 12
     - The quiescent budget said 30 mW where its parts add to 32 mW at 12 mA.
     - low
     - The budget states 32 mW at 12 mA.
     - ``quiescent`` row of tx_idle.

Review of the test mode
-----------------------

A second reading of the plan worked the tester's sequences and mode changes through the circuit. Its cases are numbered T1 to T4.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - A tester that stops CLK during a test and then lowers TEST_EN leaves TEST_BIAS high, because the synchronised sequencer never sees the fall, so PD cannot cut the 12 mA of the power stage.
     - high
     - The bias block's own gate forms BIAS_ON = not PD, or (TEST_BIAS and the raw TEST_EN pin). The sequencer's flops reset asynchronously, so a reset needs no clock.
     - Case ``after_test_ua`` of tx_idle, within the ``powerdown`` row.
   * - T2
     - A good part near compression gives about 10.4 dBm at RFOUT, which drives DET above the highest allowed VTH_HI of 0.95 V, so the strobe near compression latches TEST_FAIL.
     - medium
     - The detector's coupling is scaled so that DET stays below 0.9 V up to about 12 dBm at every corner.
     - ``detector`` row, and the second strobe of tx_top near compression.
   * - T3
     - Gain, compression and PAE bind on extracted transistors, but a configuration of kind models signs them off on the schematic, where the inter-cascode capacitance of the layout is missing.
     - medium
     - pa_core and bias get a configuration of kind analog with DRC and LVS, and tx_power runs on their extracted netlists once they are drawn.
     - signoff/pa_core.toml and signoff/bias.toml (DRC, LVS and a bench on the extracted block), and every transistor bench of signoff/wold_tx.toml runs the extracted pa_core and bias.
   * - T4
     - TEST_DONE stays high from the first strobe, so a tester that waits for it after the second strobe reads TEST_PASS before the second sample has been taken.
     - medium
     - STROBE must stay high and low for at least three CLK periods, and the result is valid five CLK periods after each rising STROBE edge. The tester waits that time, not for TEST_DONE.
     - tx_top reads the results after the valid time of each strobe, and so does benches/logic_tb.sv, the ``logic_bench`` row.

Review of the first landing
---------------------------

The first landed circuit was read as netlists, benches and measurement code, and its sign-off run was read corner by corner.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - tx_power started the drive 379 ns after the enable edge, while VG2 was still rising, and referred compression to the first step. Settled, OP1dB was 7.54 dBm at ss_hot, because the stage ran out of current at 10 mA of I_Q.
     - high
     - tx_power starts from the operating point with PD low, so the bias has settled before the drive, compression is referred to four flat low steps, and VG2 and the supply power must hold within 1 % across them. I_Q is about 18 mA at ss_hot and VG2 is 0.8 of VDD_PA.
     - ``op1db`` and ``op1db_mismatch`` rows of tx_power, whose post fails on a moving bias and prints ``vg2_drift_pct`` and ``supply_drift_pct``. ``test_rising_gain_fails`` in tests/test_compression.py gives the compression code a sweep whose gain rises over its first steps.
   * - 14
     - VG2 reached 1 % of its final value about 0.9 us after the enable edge at ss_cold, against the sequencer's 1.0 us settle count, and no bench showed it.
     - medium
     - The bias settles within 0.5 us of the enable edge at every corner.
     - ``bias_settle_us`` printed by tx_idle at every corner, from an enable edge.
   * - 15
     - The detector bench stopped its drive at -9 dBm, so the top of the 0 to 8 dBm range was never judged.
     - medium
     - The drive runs until the output passes 8.5 dBm, and the post fails unless the judged steps reach both ends of the range within half a step.
     - ``detector`` and ``detector_mismatch`` rows, with ``judged_low_dbm`` and ``judged_high_dbm`` printed.
   * - 16
     - With VDDA absent and VDD_PA present, the divider-top PMOS conducted while M1 was off, and the stage drew about 100 uA with VG2 near 0.9 V.
     - high
     - Every switch on VDD_PA falls to off without VDDA, and VG2 is held low then.
     - Case with VDDA off in tx_idle, inside the ``powerdown`` row, with ``pd_vx_v`` and ``pd_stress_ratio`` printed.
   * - 17
     - VG2's bypass sat in the bias cell, so the route to M2's gate, which capacitance-only extraction misses, could resonate with the gate capacitance.
     - medium
     - VG2's bypass is in pa_core on M2's gate bus behind about 5 ohm.
     - tx_sparam cases with 0.5 nH and 1 nH in the VG2 route, inside ``stability_k`` and ``stability_delta``.
   * - 18
     - Every bench fed VDD_PA and VSS from ideal sources. With 0.2 nH on VSS, K fell to -0.70 at 3.7 GHz.
     - high
     - M1, its replica, VG1's bypass and the snubber return on their own pin VSS_PA. M2's gate bypass and the output bypass return on VSS. The supply bypass is damped, R_G is lower and a 320 ohm snubber loads the drain above the band. Once drawn, M2's fingers add 174 fF from drain to source, and about 20 ohm in series with M1's gate restores K on the extracted core.
     - Every bench feeds the macro through benches/package.spice. tx_sparam takes ``k_min`` and ``delta_max`` as the worst of an ideal supply, the package, and the two VG2 route cases.
   * - 19
     - delta_max was 0.9986 to 0.9990 near 0.1 GHz at every corner.
     - low
     - A 2 kohm load on each DC-blocked port gives loss below the band.
     - ``stability_delta`` row, about 0.92.
   * - 20
     - .ci/run installed NumPy and pytest with pip into the interpreter it found, which a Debian-managed python3 refuses.
     - low
     - The README's test command makes a venv under build/, and .ci/run installs python3-venv where it is missing.
     - .ci/run on a clean clone with an empty HOME.

Review of the built specification
---------------------------------

The design at its first full sign-off was read as netlists, benches and measurement code, and single benches were run on clean clones.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - Extracted with wiring resistance, a bare-core AC deck at tt lost 3.7 dB of gain at 2.44 GHz and Re(Zin) rose from 85 to 166 ohm. R_IN's gate-side head held 39.8 ohm, and M1's row about 4.7 ohm of gate resistance.
     - high
     - R_IN and R_DAMP are drawn wide with four rows of head contacts, M1's fingers are contacted at both ends in two rows, and M2's gate lines are joined at both ends. The source, drain and contact resistance that is left is real, because the kit's device cards hold too little series resistance to contain it, The resistive extraction still gives 1.13 dB less gain at tt than the capacitive one, against a 0.5 dB target. A merged netlist with every wiring path lumped in series agrees with the resistive extraction within 0.08 dB, but the transmitter's benches still run the capacitive one, and signoff/pending lists this.
     - ``make wiring`` runs an AC deck of the core at tt on signoff's capacitive and resistive extractions and on the merged resistive netlist, and writes wiring/record.md with the gain, Zin and the resistance of every path.
   * - 22
     - The one-finger replica M1R spread I_Q by 5.7 % (one sigma, 100 samples at tt).
     - medium
     - M1R is four of M1's fingers in two pairs, each pair sharing its drain between two of M1's source strips, at a quarter and three quarters of M1's row. The bias block's mirror delivers four times the current, with longer NMOS and PMOS units so that its own spread stays under 1 %.
     - ``make replica-mismatch`` runs pa_core_dc with 100 fixed-seed samples at tt on the extracted core and bias and writes mismatch/record.md. The run on the extracted core and bias of revision 3b1baae gave sigma(I_Q) 2.35 %, against 5.03 % for the one-finger replica.
   * - 23
     - M1 passed its rating past compression at ff_hot, 1.003 at 0 dBm of drive and 1.089 at +3 dBm, where only the steps up to compression were judged.
     - medium
     - The datasheet rates the input drive at -1 dBm available, 3.9 dB or more above the compression drive at every corner, and tx_power's sweep ends there. No V_X change was needed.
     - The project row ``rated_drive_stress`` of tx_power at every corner, on the worst stress over every step up to the rated drive. tests/test_stress.py and tests/test_tx_power.py test the step windows and the rated step.
   * - 24
     - The self-biasing resistor works through the body staying apart from X, not through the body following the drain, and pa_core's comment said otherwise.
     - medium
     - The comments and documents describe the mechanism as measured. Three attempts at the stretch row (class-AB point, a longer R_SB, the body held by a capacitor) are recorded in the design notes, and none is kept.
     - The model bench prints ``body_source_ratio`` and ``body_drain_ratio`` at every corner. ``make two-tone`` and ``make two-tone-bodytied`` record two tones on the transistors at tt for pa_core and its twin.
   * - 25
     - The model agreement compared the model with the very sweep that wrote its table, so it could catch only interpolation.
     - medium
     - The model bench runs pa_core a second time, with 24-cycle steps in place of 20 and 0.25 dB steps within 1.5 dB of the table's compression drive, and compares the model's OP1dB with that run. The old figure stays as ``interpolation_error_db``.
     - ``model_agreement`` row on ``op1db_error_db``, and the project row ``model_interpolation``. ``test_table_with_memory_fails_agreement`` in tests/test_model_bench.py tabulates an amplifier whose compression lags its drive by 6 RF cycles with steps of 3 cycles, and its error passes the row's limit. ``test_table_without_memory_meets_agreement`` is its control.
   * - 26
     - pa_core_dc fed the replica and VG2 from ideal sources, and gave 16.09 mA of I_Q against 18.35 mA in the whole circuit.
     - medium
     - pa_core_dc runs the extracted core on the extracted bias block, with IREF from a 20 uA reference and the PD pin low.
     - ``core_quiescent`` row of pa_core_dc in signoff/pa_core.toml at every corner. In the CI run of 0830328 pa_core_dc gave 18.38 mA at tt and tx_idle 18.37 mA.
   * - 27
     - One NaN sample on M1's drain moved the worst stress to M2 at 0.28, where M1 stood at 1.39, and a NaN in one K case dropped that case from tx_sparam.
     - low
     - The raw reader rejects any sample that is not finite, and the stress code rejects a waveform that holds one.
     - tests/test_posts_reject_nan.py runs the tx_power, tx_idle, tx_top and tx_sparam posts on a raw file with one NaN, and each fails. tests/test_raw.py and tests/test_stress.py test the reader and the stress code alone.
   * - 28
     - A clean-clone CI run took 88 minutes and 483 CPU-minutes on 8 cores, against an aim of 30 minutes, and tx_top at ff_hot ended within a minute of its time-out.
     - medium
     - The transmitter's benches simulate the bias block's extraction with its fingers merged, 64 transistors in place of 183. The detector bench reads REP at the operating point and drives at once, and it trims on its own sweep when the corner is the trim's 27 C and 2.5 V. tx_top strobes sooner after each change and ends at 2.05 us. The output coil fault is aimed at the IMD3 row at tt alone. tx_top keeps its step ceiling over the whole run, because ngspice keeps a transient's ceiling across stop and resume and the sequencer's co-simulation cannot be carried into a second run.
     - .ci/run prints its wall and CPU time. CI of d88ac6d on a clean clone took 18 min 33 s and 117.4 CPU-minutes on 8 cores. doc/ci_time.md records each bench's figures and run time at tt before and after, every figure within 0.01 dB and 1 mV.
   * - 29
     - The extracted well capacitance was fixed at its tt value and 1.65 V of reverse bias at every corner, so forward bias or leakage of the well could not show.
     - low
     - The extracted netlist that the transmitter's benches simulate carries the well_junction diode with the drawn well's area and edge in place of Magic's capacitance.
     - The model bench at every corner with the diode, in every CI run. tests/test_well.py tests the substitution.
   * - 30
     - No transistor bench selected TSEL 2 or 3.
     - low
     - The test mux bench selects DET, VG2, REP and VG1 through the sequencer with the bias on and the tester's load on the pad.
     - ``test_mux_error`` row of the test_mux bench, at every corner.
   * - 31
     - Drive at RFIN with the bias off, or VDDA rising after VDD_PA with PD low, takes M1 past its rating.
     - medium
     - No circuit change. The datasheet excludes both conditions.
     - None. No bench runs either condition.
