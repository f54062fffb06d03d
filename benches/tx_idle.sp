wold-tx bias settling, idle and power-down currents
* The macro starts in power-down with VDDA off and VDD_PA on, so that the operating
* point shows that state settled. VDDA then comes up with PD still high, and the
* bias is enabled from the PD pin twice, first with the comparators high and then
* low, so that the settling follows each enable edge. Power-down is then taken from
* the real PD pin with CLK stopped after each state, after a test that stops CLK
* before TEST_EN falls, with VDDA off once more, and with VDDD removed.
* The post script reads the settling and the device stress in power-down.

.include $ROOT/spice/coil.spice
.include $ROOT/spice/match_in.spice
.include $ROOT/spice/match_out.spice
.include $ROOT/spice/test_sequencer.spice
.include $ROOT/spice/wold_tx.spice
.include $ROOT/benches/package.spice

* Time line, in seconds
.param t_vdda_first=0.15u t_enable_high=0.4u t_off_high=1.65u
.param t_enable_low=2.2u t_off_low=3.45u
.param t_test_on=4.0u t_test_off=4.75u
.param t_vdda_off=5.25u t_vdda_on=5.75u
.param t_vddd_off=6.2u t_end=6.7u
.param t_window=0.1u t_final=50n t_edge=1n t_ramp=10n

* Supplies, with the reference on VDDA as in the chip
vpa   board_pa 0 {vdd}
xpackage board_pa VDD_PA VSS VSS_PA package
vdda  VDDA   0 pwl(0 0 {t_vdda_first} 0 {t_vdda_first+t_ramp} {vdd+vdda_offset} {t_vdda_off} {vdd+vdda_offset}
+ {t_vdda_off+t_ramp} 0 {t_vdda_on} 0 {t_vdda_on+t_ramp} {vdd+vdda_offset})
vdddd VDDD   0 pwl(0 {vddd} {t_vddd_off} {vddd} {t_vddd_off+t_ramp} 0)
vref  ref_supply 0 pwl(0 0 {t_vdda_first} 0 {t_vdda_first+t_ramp} {vdd+vdda_offset} {t_vdda_off} {vdd+vdda_offset}
+ {t_vdda_off+t_ramp} 0 {t_vdda_on} 0 {t_vdda_on+t_ramp} {vdd+vdda_offset})
bref  ref_supply IREF i = 20u * iref_scale * min(1, max(0, (v(ref_supply) - v(IREF)) / 0.05))

* Clock, running through the first enable and the test, stopped in every power-down window
vclock clock_free 0 pulse(0 {vddd} 0 0.5n 0.5n 15.125n 31.25n)
vclock_gate clock_gate 0 pwl(0 0 {t_vdda_first} 0 {t_vdda_first+t_edge} 1 {t_off_high-50n} 1
+ {t_off_high-50n+t_edge} 0 {t_test_on-40n} 0 {t_test_on-40n+t_edge} 1 {t_test_off-50n} 1
+ {t_test_off-50n+t_edge} 0)
bclock clock_source 0 v = v(clock_free) * v(clock_gate)
rclk  clock_source CLK 100

* PD high from the start, low for each enable, high from the first state on
vpd   pd_source 0 pwl(0 {vddd} {t_enable_high} {vddd} {t_enable_high+t_edge} 0
+ {t_off_high} 0 {t_off_high+t_edge} {vddd} {t_enable_low} {vddd} {t_enable_low+t_edge} 0
+ {t_off_low} 0 {t_off_low+t_edge} {vddd} {t_vddd_off} {vddd} {t_vddd_off+t_ramp} 0)
rpd   pd_source PD 100

* Other logic pins through 100 ohm
vrst  reset_source 0 pwl(0 0 50n 0 51n {vddd} {t_vddd_off} {vddd} {t_vddd_off+t_ramp} 0)
rrst  reset_source RST_N 100
vtest test_source 0 pwl(0 0 {t_test_on} 0 {t_test_on+t_edge} {vddd} {t_test_off} {vddd} {t_test_off+t_edge} 0)
rtest test_source TEST_EN 100
rstb  0 STROBE 100
rts0  0 TSEL0 100
rts1  0 TSEL1 100

* Thresholds below DET first, then above it
vthh  VTH_HI 0 pwl(0 0.2 {t_off_high+0.1u} 0.2 {t_off_high+0.11u} 0.95)
vthl  VTH_LO 0 pwl(0 0.2 {t_off_high+0.1u} 0.2 {t_off_high+0.11u} 0.95)

* Loads
rsource 0 RFIN 50
rload RFOUT 0 50
ratest ATEST 0 1meg
catest ATEST 0 10p
rpass TEST_PASS 0 1meg
rfail TEST_FAIL 0 1meg
rdone TEST_DONE 0 1meg

xdut RFIN RFOUT VDD_PA VDDA VDDD VSS VSS_PA IREF PD TEST_EN CLK RST_N STROBE TSEL0 TSEL1
+ VTH_HI VTH_LO ATEST TEST_PASS TEST_FAIL TEST_DONE wold_tx

* Pass the time line to the control block
.csparam t_end={t_end}
.csparam quiet_from={t_off_high-t_final} quiet_to={t_off_high}
.csparam low_at={t_off_low} test_from={t_test_off-50n-t_final} test_to={t_test_off-50n}
.csparam high_from={t_enable_low-t_window} high_to={t_enable_low}
.csparam low_from={t_test_on-40n-t_window} low_to={t_test_on-40n}
.csparam after_test_from={t_vdda_off-t_window} after_test_to={t_vdda_off}
.csparam first_from={t_vdda_first-t_window} first_to={t_vdda_first}
.csparam vdda_from={t_vdda_on-t_window} vdda_to={t_vdda_on}
.csparam vdda_off_from={t_vdda_off+t_ramp} vdda_off_to={t_vdda_on}
.csparam vddd_from={t_end-t_window} vddd_to={t_end}

* Save what the figures and the stress post read
.include $ROOT/build/stress_nodes.spice
.save i(vpa) i(vdda) i(vref) i(vdddd) v(board_pa) v(ref_supply) v(xdut.xanalog.xpa.x)

* Gear integration, because trapezoidal ringing on the supplies reads as power-down current
.options num_threads=1 method=gear maxord=2
.control
set filetype=binary
tran 1n $&t_end 0 2n
write tx_idle.raw
let supply_power = -v(board_pa) * i(vpa) - v(vdda) * i(vdda) - v(ref_supply) * i(vref) - v(vddd) * i(vdddd)
let supply_current = abs(i(vpa)) + abs(i(vdda)) + abs(i(vref)) + abs(i(vdddd))
let pa_current = -i(vpa)

* Measure the settled idle point at the end of the first enable
meas tran quiescent_w avg supply_power from=$&quiet_from to=$&quiet_to
meas tran iq_a avg pa_current from=$&quiet_from to=$&quiet_to
meas tran iref_v avg v(iref) from=$&quiet_from to=$&quiet_to
meas tran vg1_v avg v(xdut.xanalog.vg1) from=$&quiet_from to=$&quiet_to
meas tran vg2_v avg v(xdut.xanalog.vg2) from=$&quiet_from to=$&quiet_to
meas tran vx_v avg v(xdut.xanalog.xpa.x) from=$&quiet_from to=$&quiet_to
meas tran high_state_v find v(xdut.cmp_hi) at=$&quiet_to
meas tran low_state_v find v(xdut.cmp_hi) at=$&low_at
meas tran test_bias_a avg pa_current from=$&test_from to=$&test_to

* Measure power-down from each start
meas tran after_high_a avg supply_current from=$&high_from to=$&high_to
meas tran after_low_a avg supply_current from=$&low_from to=$&low_to
meas tran after_test_a avg supply_current from=$&after_test_from to=$&after_test_to
meas tran settled_vdda_a avg supply_current from=$&first_from to=$&first_to
meas tran later_vdda_a avg supply_current from=$&vdda_from to=$&vdda_to
meas tran without_vddd_a avg supply_current from=$&vddd_from to=$&vddd_to

* Read V_X and VG2 with VDDA off, settled from the start and after a power-down
meas tran settled_vx_v max v(xdut.xanalog.xpa.x) from=0 to=$&first_to
meas tran later_vx_v max v(xdut.xanalog.xpa.x) from=$&vdda_off_from to=$&vdda_off_to
meas tran settled_vg2_v max v(xdut.xanalog.vg2) from=0 to=$&first_to
meas tran later_vg2_v max v(xdut.xanalog.vg2) from=$&vdda_off_from to=$&vdda_off_to

let quiescent_mw = quiescent_w * 1e3
let iq_ma = iq_a * 1e3
let test_bias_ma = test_bias_a * 1e3
compose vdda_cases values settled_vdda_a later_vdda_a
let without_vdda_a = vecmax(vdda_cases)
compose vx_cases values settled_vx_v later_vx_v
let pd_vx_v = vecmax(vx_cases)
compose vg2_cases values settled_vg2_v later_vg2_v
let pd_vg2_v = vecmax(vg2_cases)
compose powerdown_cases values after_high_a after_low_a after_test_a without_vdda_a without_vddd_a
let powerdown_ua = 1e6 * vecmax(powerdown_cases)
let after_high_ua = after_high_a * 1e6
let after_low_ua = after_low_a * 1e6
let after_test_ua = after_test_a * 1e6
let without_vdda_ua = without_vdda_a * 1e6
let without_vddd_ua = without_vddd_a * 1e6
print quiescent_mw iq_ma iref_v vg1_v vg2_v vx_v test_bias_ma high_state_v low_state_v
print after_high_ua after_low_ua after_test_ua without_vdda_ua without_vddd_ua powerdown_ua
print pd_vx_v pd_vg2_v settled_vx_v later_vx_v
.endc
.end
