wold-tx whole circuit started by the sequencer
* PD stays high, so only the sequencer's TEST_BIAS request turns the bias on.
* The tester reads REP through ATEST, sets each window from it, strobes at a small
* drive and near compression, then once without drive. The sequencer arms at about
* 1.16 us. Each strobe comes 0.1 us after its drive or window changes, where DET
* has settled, and the function drive holds 0.3 us, 0.2 us past the point where the
* output power has settled within 0.001 dB.

.include $ROOT/spice/coil.spice
.include $ROOT/spice/match_in.spice
.include $ROOT/spice/match_out.spice
.include $ROOT/spice/test_sequencer.spice
.include $ROOT/spice/wold_tx.spice
.include $ROOT/benches/package.spice
.include $ROOT/build/tx_top_windows.spice

.param rf_frequency=2.44e9
.param rf_start=1.2u rf_change=1.45u rf_stop=1.75u window_change=1.5u
.param small_dbm=-12 function_dbm=-6
.param strobe_width=125n
.param strobe_small=1.3u strobe_compressed=1.6u strobe_undriven=1.85u
.param valid_time=160n sim_stop=2.05u

* Supplies
vpa   board_pa 0 {vdd}
xpackage board_pa VDD_PA VSS VSS_PA package
vdda  VDDA   0 {vdd + vdda_offset}
vdddd VDDD   0 {vddd}
vref  ref_supply 0 {vdd + vdda_offset}
bref  ref_supply IREF i = 20u * iref_scale * min(1, max(0, (v(ref_supply) - v(IREF)) / 0.05))

* Clock and logic pins through 100 ohm
vclock clock_source 0 pulse(0 {vddd} 0 0.5n 0.5n 15.125n 31.25n)
rclk  clock_source CLK 100
vrst  reset_source 0 pwl(0 0 50n 0 51n {vddd})
rrst  reset_source RST_N 100
vpd   pd_source 0 {vddd}
rpd   pd_source PD 100
vtest test_source 0 pwl(0 0 0.1u 0 0.101u {vddd})
rtest test_source TEST_EN 100
vts0  tsel0_source 0 {vddd}
rts0  tsel0_source TSEL0 100
rts1  0 TSEL1 100

* Strobe three times, each high for four clock periods
vstb  strobe_source 0 pwl(0 0
+ {strobe_small} 0 {strobe_small+1n} {vddd} {strobe_small+strobe_width} {vddd} {strobe_small+strobe_width+1n} 0
+ {strobe_compressed} 0 {strobe_compressed+1n} {vddd} {strobe_compressed+strobe_width} {vddd}
+ {strobe_compressed+strobe_width+1n} 0
+ {strobe_undriven} 0 {strobe_undriven+1n} {vddd} {strobe_undriven+strobe_width} {vddd}
+ {strobe_undriven+strobe_width+1n} 0)
rstb  strobe_source STROBE 100

* Hold the REP reading, as the tester's meter and DAC do
esense sense 0 ATEST 0 1
ssample sense held sample_gate 0 meter
.model meter sw vt=0.5 vh=0.05 ron=100 roff=1e12
chold held 0 100p
vsample sample_gate 0 pwl(0 0 1.1u 0 1.101u 1 1.15u 1 1.151u 0)

* Set the windows, the second with its top at the pin's limit
bvth_high vth_high_source 0 v = time < {window_change} ? v(held) + {window_high_small} : 0.95
bvth_low  vth_low_source  0 v = time < {window_change} ? v(held) + {window_low_small} : v(held) + {window_low_compressed}
rvth_high vth_high_source VTH_HI 100
rvth_low  vth_low_source  VTH_LO 100

* Drive from 50 ohm, a small drive then the function drive, in whole cycles
bemf emf 0 v = sin(2 * pi * rf_frequency * (time - rf_start)) * (
+ (time >= rf_start) * (time < rf_change) * sqrt(8 * 50 * 1e-3 * pwr(10, small_dbm / 10))
+ + (time >= rf_change) * (time < rf_stop) * sqrt(8 * 50 * 1e-3 * pwr(10, function_dbm / 10)))
rsource emf RFIN 50

* Loads
rload RFOUT 0 50
ratest ATEST 0 1meg
catest ATEST 0 10p
cpass TEST_PASS 0 1p
cfail TEST_FAIL 0 1p
cdone TEST_DONE 0 1p

xdut RFIN RFOUT VDD_PA VDDA VDDD VSS VSS_PA IREF PD TEST_EN CLK RST_N STROBE TSEL0 TSEL1
+ VTH_HI VTH_LO ATEST TEST_PASS TEST_FAIL TEST_DONE wold_tx

.save v(rfout) v(emf) v(atest) v(held) v(vth_hi) v(vth_lo) v(test_pass) v(test_fail) v(test_done)
.save v(xdut.xanalog.det) v(xdut.xanalog.rep) v(xdut.cmp_hi) v(xdut.cmp_lo) v(xdut.test_bias) i(vpa)

.csparam sim_stop={sim_stop}

.options num_threads=1 method=gear maxord=2
.control
set filetype=binary
let step_max = 1 / (30 * 2.44e9)
tran 10p $&sim_stop 0 $&step_max
write tx_top.raw
.endc
.end
