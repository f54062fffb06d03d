wold-tx idle and power-down currents
* Quiescent power with the bias on and no drive, then the PD pin with CLK stopped
* from both comparator states, a test left running when CLK stops and TEST_EN
* falls, and VDDD removed.

.include $ROOT/spice/coil.spice
.include $ROOT/spice/match_in.spice
.include $ROOT/spice/match_out.spice
.include $ROOT/spice/test_sequencer.spice
.include $ROOT/spice/wold_tx.spice
.include $ROOT/benches/package.spice

* Supplies
vpa   board_pa 0 {vdd}
xpackage board_pa VDD_PA VSS VSS_PA package
vdda  VDDA   0 {vdd}
vdddd VDDD   0 pwl(0 {vddd} 3.2u {vddd} 3.21u 0)
vref  ref_supply 0 {vdd}
bref  ref_supply IREF i = 20u * min(1, max(0, (v(ref_supply) - v(IREF)) / 0.05))

* Clock, stopped low from 0.55 to 2.21 us and after 2.62 us
vclock clock_free 0 pulse(0 {vddd} 0 0.5n 0.5n 15.125n 31.25n)
vclock_gate clock_gate 0 pwl(0 1 0.55u 1 0.551u 0 2.21u 0 2.211u 1 2.62u 1 2.621u 0)
bclock clock_source 0 v = v(clock_free) * v(clock_gate)
rclk  clock_source CLK 100

* Logic pins through 100 ohm
vrst  reset_source 0 pwl(0 0 50n 0 51n {vddd} 3.2u {vddd} 3.21u 0)
rrst  reset_source RST_N 100
vpd   pd_source 0 pwl(0 0 0.6u 0 0.601u {vddd} 1.1u {vddd} 1.101u 0 1.7u 0 1.701u {vddd}
+ 3.2u {vddd} 3.21u 0)
rpd   pd_source PD 100
vtest test_source 0 pwl(0 0 2.25u 0 2.251u {vddd} 2.65u {vddd} 2.651u 0)
rtest test_source TEST_EN 100
rstb  0 STROBE 100
rts0  0 TSEL0 100
rts1  0 TSEL1 100

* Thresholds below DET first, then above it
vthh  VTH_HI 0 pwl(0 0.2 1.1u 0.2 1.11u 0.95)
vthl  VTH_LO 0 pwl(0 0.2 1.1u 0.2 1.11u 0.95)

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

.options num_threads=1
.control
tran 1n 3.7u 0 2n
let supply_power = -v(board_pa) * i(vpa) - v(vdda) * i(vdda) - v(ref_supply) * i(vref) - v(vddd) * i(vdddd)
let supply_current = abs(i(vpa)) + abs(i(vdda)) + abs(i(vref)) + abs(i(vdddd))
let pa_current = -i(vpa)

* Measure the idle point
meas tran quiescent_w avg supply_power from=0.5u to=0.55u
meas tran iq_a avg pa_current from=0.5u to=0.55u
meas tran iref_v avg v(iref) from=0.5u to=0.55u
meas tran vg1_v avg v(xdut.xanalog.vg1) from=0.5u to=0.55u
meas tran vg2_v avg v(xdut.xanalog.vg2) from=0.5u to=0.55u
meas tran high_state_v find v(xdut.cmp_hi) at=0.55u
meas tran low_state_v find v(xdut.cmp_hi) at=1.65u
meas tran test_bias_a avg pa_current from=2.55u to=2.6u

* Measure power-down from each start
meas tran after_high_a avg supply_current from=1.0u to=1.1u
meas tran after_low_a avg supply_current from=2.1u to=2.2u
meas tran after_test_a avg supply_current from=3.05u to=3.15u
meas tran without_vddd_a avg supply_current from=3.6u to=3.7u

let quiescent_mw = quiescent_w * 1e3
let iq_ma = iq_a * 1e3
let test_bias_ma = test_bias_a * 1e3
compose powerdown_cases values after_high_a after_low_a after_test_a without_vddd_a
let powerdown_ua = 1e6 * vecmax(powerdown_cases)
let after_high_ua = after_high_a * 1e6
let after_low_ua = after_low_a * 1e6
let after_test_ua = after_test_a * 1e6
let without_vddd_ua = without_vddd_a * 1e6
print quiescent_mw iq_ma iref_v vg1_v vg2_v test_bias_ma high_state_v low_state_v
print after_high_ua after_low_ua after_test_ua without_vddd_ua powerdown_ua
.endc
.end
