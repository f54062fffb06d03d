# Crossing runs

These figures come from the extracted layouts of pa_core and bias and the schematics of the other blocks, written by measure/crossings.py (`make crossings`) from `signoff sim crossings/wold_tx_crossings.toml` on revision e1dbcfd on 2026-12-22.
Each bench ran once at each corner below. A line that is not a list of figures is the failure that the run reported.

| Corner | Conditions |
|---|---|
| ss_low_passives | slow transistors, low resistance and capacitance, 2.375 V, 85 C |
| ff_high_passives | fast transistors, high resistance and capacitance, 2.625 V, -20 C |
| ff_hot_low_supply | fast transistors, low passives, 2.375 V, 85 C |
| vdda_above | slow transistors, high passives, VDD_PA 2.375 V with VDDA 50 mV above it, 85 C |
| iref_open | fast transistors, low passives, 2.625 V, 85 C, with no current into IREF |

## tx_sparam

Kept from the run on revision c5fd796 on 2026-12-22.

- ss_low_passives: k_min_ideal=2.3932, delta_max_ideal=0.9123, k_min_package=1.3144, delta_max_package=0.9123, k_min_route_half=1.3155, delta_max_route_half=0.9123, k_min_route_one=1.3168, delta_max_route_one=0.9123, k_min=1.3144, delta_max=0.9123, s11_db=-16.566, s21_db=14.886
- ff_high_passives: k_min_ideal=1.9782, delta_max_ideal=0.9316, k_min_package=1.2248, delta_max_package=0.9316, k_min_route_half=1.2248, delta_max_route_half=0.9316, k_min_route_one=1.2248, delta_max_route_one=0.9316, k_min=1.2248, delta_max=0.9316, s11_db=-13.995, s21_db=17.702
- ff_hot_low_supply: k_min_ideal=2.3609, delta_max_ideal=0.9148, k_min_package=1.5226, delta_max_package=0.9148, k_min_route_half=1.5232, delta_max_route_half=0.9148, k_min_route_one=1.5237, delta_max_route_one=0.9148, k_min=1.5226, delta_max=0.9148, s11_db=-15.377, s21_db=16.144
- vdda_above: k_min_ideal=2.4844, delta_max_ideal=0.9325, k_min_package=1.4726, delta_max_package=0.9325, k_min_route_half=1.4738, delta_max_route_half=0.9325, k_min_route_one=1.4752, delta_max_route_one=0.9325, k_min=1.4726, delta_max=0.9325, s11_db=-13.816, s21_db=14.865
- iref_open: k_min_ideal=100.39, delta_max_ideal=0.9148, k_min_package=6.6402, delta_max_package=0.9148, k_min_route_half=6.6476, delta_max_route_half=0.9148, k_min_route_one=6.6621, delta_max_route_one=0.9148, k_min=6.6402, delta_max=0.9148, s11_db=-29.886, s21_db=-29.612

## tx_idle

- ss_low_passives: high_state_v=1.6000000000e+00, low_state_v=1.1832690000e-08, quiescent_mw=4.2825950000e+01, iq_ma=1.7709640000e+01, iref_v=9.5907630000e-01, vg1_v=1.0695180000e+00, vg2_v=1.8576690000e+00, vx_v=7.1868240000e-01, test_bias_ma=1.7710190000e+01, after_high_ua=2.3052300000e-01, after_low_ua=2.8597710000e-01, after_test_ua=3.2114000000e-01, without_vdda_ua=2.4152980000e-01, without_vddd_ua=8.6181000000e-02, powerdown_ua=3.2114000000e-01, pd_vx_v=6.5972460000e-01, pd_vg2_v=1.0102470000e-04, settled_vx_v=6.5972460000e-01, later_vx_v=-1.115055000e-01, bias_settle_us=0.2818, pd_stress_ratio=0.5953
- ff_high_passives: high_state_v=1.9500000000e+00, low_state_v=5.7375620000e-09, quiescent_mw=5.1759110000e+01, iq_ma=1.9395370000e+01, iref_v=1.0265910000e+00, vg1_v=9.7310510000e-01, vg2_v=2.0697160000e+00, vx_v=9.9751990000e-01, test_bias_ma=1.9400170000e+01, after_high_ua=9.6989230000e-02, after_low_ua=1.0953640000e-01, after_test_ua=1.1762140000e-01, without_vdda_ua=1.6971980000e-01, without_vddd_ua=4.9777880000e-02, powerdown_ua=1.6971980000e-01, pd_vx_v=1.6504530000e+00, pd_vg2_v=2.6479920000e-04, settled_vx_v=1.6504530000e+00, later_vx_v=-7.626087000e-02, bias_settle_us=0.3539, pd_stress_ratio=0.9188
- ff_hot_low_supply: high_state_v=1.5999990000e+00, low_state_v=1.4871240000e-08, quiescent_mw=4.4671780000e+01, iq_ma=1.8485860000e+01, iref_v=8.8879840000e-01, vg1_v=9.7251000000e-01, vg2_v=1.8620110000e+00, vx_v=8.3460050000e-01, test_bias_ma=1.8486440000e+01, after_high_ua=2.1486580000e-01, after_low_ua=2.4238150000e-01, after_test_ua=2.6654340000e-01, without_vdda_ua=2.7368210000e-01, without_vddd_ua=9.1823800000e-02, powerdown_ua=2.7368210000e-01, pd_vx_v=2.4812020000e-01, pd_vg2_v=1.2127060000e-04, settled_vx_v=2.4812020000e-01, later_vx_v=-1.274619000e-02, bias_settle_us=0.2661, pd_stress_ratio=0.5421
- vdda_above: high_state_v=1.6000000000e+00, low_state_v=1.1828510000e-08, quiescent_mw=4.2808670000e+01, iq_ma=1.7696570000e+01, iref_v=9.8794780000e-01, vg1_v=1.0693250000e+00, vg2_v=1.8649450000e+00, vx_v=7.2542710000e-01, test_bias_ma=1.7704610000e+01, after_high_ua=2.5213740000e-01, after_low_ua=3.5206010000e-01, after_test_ua=4.1477200000e-01, without_vdda_ua=2.3125190000e-01, without_vddd_ua=8.0703360000e-02, powerdown_ua=4.1477200000e-01, pd_vx_v=6.5972980000e-01, pd_vg2_v=8.7613450000e-05, settled_vx_v=6.5972980000e-01, later_vx_v=-8.751752000e-02, bias_settle_us=0.3831, pd_stress_ratio=0.5952
- iref_open: the post of bench tx_idle exited with 1: ValueError: the signal does not settle before its final stretch; see build/signoff/wold_tx_crossings.sim.tx_idle/spec/tx_idle/iref_open/post.log. Figures printed before the failure: high_state_v=1.4072400000e-08, low_state_v=1.4145750000e-08, quiescent_mw=2.2733580000e-02, iq_ma=2.4291700000e-06, iref_v=2.2169140000e-01, vg1_v=-1.444051000e-03, vg2_v=2.1045170000e-07, vx_v=2.5523260000e-01, test_bias_ma=3.6720650000e-06, after_high_ua=1.2972720000e-02, after_low_ua=1.2159960000e-02, after_test_ua=1.7146240000e-02, without_vdda_ua=3.4845710000e-01, without_vddd_ua=2.0826630000e-02, powerdown_ua=3.4845710000e-01, pd_vx_v=2.5550560000e-01, pd_vg2_v=3.0428860000e-04, settled_vx_v=2.5550560000e-01, later_vx_v=2.5470400000e-01

## tx_power

Kept from the run on revision c5fd796 on 2026-12-22.

- ss_low_passives: gain_db=14.864, op1db_dbm=8.5067, pae_pct=16.102, stress_ratio=0.7412, match_out_loss_db=0.9949, vx_peak_v=1.1292, iq_ma=17.711, vg2_drift_pct=0.0009, supply_drift_pct=0.0192
- ff_high_passives: gain_db=17.639, op1db_dbm=10.794, pae_pct=21.661, stress_ratio=0.9247, match_out_loss_db=0.7667, vx_peak_v=1.6645, iq_ma=19.404, vg2_drift_pct=0.0003, supply_drift_pct=0.0553
- ff_hot_low_supply: gain_db=16.123, op1db_dbm=9.0138, pae_pct=17.239, stress_ratio=0.6896, match_out_loss_db=0.9918, vx_peak_v=1.2429, iq_ma=18.488, vg2_drift_pct=0.0004, supply_drift_pct=0.0269
- vdda_above: gain_db=14.79, op1db_dbm=8.6865, pae_pct=16.458, stress_ratio=0.7496, match_out_loss_db=0.7664, vx_peak_v=1.1141, iq_ma=17.701, vg2_drift_pct=0.0009, supply_drift_pct=0.0213
- iref_open: the post of bench tx_power exited with 1: ValueError: supply power must be positive; see build/signoff/wold_tx_crossings.sim.tx_power/spec/tx_power/iref_open/post.log

## detector

Kept from the run on revision c5fd796 on 2026-12-22.

- ss_low_passives: rep_v=0.3394, det_max_v=0.6051, coupling=0.4186, judged_low_dbm=0.3616, judged_high_dbm=8.4106, error_db=0.5716
- ff_high_passives: rep_v=0.3815, det_max_v=0.8482, coupling=0.4452, judged_low_dbm=0.1412, judged_high_dbm=7.8144, error_db=0.6095
- ff_hot_low_supply: rep_v=0.3677, det_max_v=0.6844, coupling=0.4222, judged_low_dbm=-0.3507, judged_high_dbm=7.9748, error_db=0.5832
- vdda_above: rep_v=0.3419, det_max_v=0.6234, coupling=0.4412, judged_low_dbm=0.2237, judged_high_dbm=8.357, error_db=0.5502
- iref_open: the command of bench detector exited with 1: ValueError: no coupling fits the trim point; see build/signoff/wold_tx_crossings.sim.detector/spec/detector/iref_open/command.log

## tx_top

Kept from the run on revision c5fd796 on 2026-12-22.

- ss_low_passives: rep_held_v=0.337, pout_dbm=7.9983, selftest_ok=1
- ff_high_passives: rep_held_v=0.3786, pout_dbm=10.657, selftest_ok=1
- ff_hot_low_supply: rep_held_v=0.365, pout_dbm=9.0525, selftest_ok=1
- vdda_above: rep_held_v=0.3391, pout_dbm=7.9587, selftest_ok=1
- iref_open: rep_held_v=0.5586, pout_dbm=-36.342, selftest_ok=0

