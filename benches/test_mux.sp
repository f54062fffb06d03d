wold-tx test mux on transistors
* PD is low from time zero, so the run starts from the operating point with the
* bias settled. TEST_EN rises after reset, and the tester steps TSEL through DET,
* VG2, REP and VG1, so that REP follows the highest input and must discharge the
* pad. The sequencer opens every gate for 4 CLK periods after each change. The
* error of each input is read over the last 30 ns of its window.

.include $ROOT/spice/coil.spice
.include $ROOT/spice/match_in.spice
.include $ROOT/spice/match_out.spice
.include $ROOT/spice/test_sequencer.spice
.include $ROOT/spice/wold_tx.spice
.include $ROOT/benches/package.spice

* Time line, in seconds
.param t_enable=0.1u t_vg2=0.6u t_rep=1.1u t_vg1=1.6u t_end=2.1u
.param t_read=30n t_edge=1n

* Supplies
vpa   board_pa 0 {vdd}
xpackage board_pa VDD_PA VSS VSS_PA package
vdda  VDDA   0 {vdd + vdda_offset}
vdddd VDDD   0 {vddd}

* Reference current with compliance up to VDDA
vref  ref_supply 0 {vdd + vdda_offset}
bref  ref_supply IREF i = 20u * iref_scale * min(1, max(0, (v(ref_supply) - v(IREF)) / 0.05))

* Clock and logic pins through 100 ohm
vclock clock_source 0 pulse(0 {vddd} 0 0.5n 0.5n 15.125n 31.25n)
rclk  clock_source CLK 100
vrst  reset_source 0 pwl(0 0 50n 0 51n {vddd})
rrst  reset_source RST_N 100
rpd   0 PD 100
vtest test_source 0 pwl(0 0 {t_enable} 0 {t_enable+t_edge} {vddd})
rtest test_source TEST_EN 100
rstb  0 STROBE 100
vthh  VTH_HI 0 0.9
vthl  VTH_LO 0 0.3

* Select DET, VG2, REP and VG1 in turn (TSEL 0, 3, 1, 2)
vts0  tsel0_source 0 pwl(0 0 {t_vg2} 0 {t_vg2+t_edge} {vddd} {t_vg1} {vddd} {t_vg1+t_edge} 0)
rts0  tsel0_source TSEL0 100
vts1  tsel1_source 0 pwl(0 0 {t_vg2} 0 {t_vg2+t_edge} {vddd} {t_rep} {vddd} {t_rep+t_edge} 0
+ {t_vg1} 0 {t_vg1+t_edge} {vddd})
rts1  tsel1_source TSEL1 100

* Loads, the tester's meter on ATEST
rsource 0 RFIN 50
rload RFOUT 0 50
ratest ATEST 0 1meg
catest ATEST 0 10p
rpass TEST_PASS 0 1meg
rfail TEST_FAIL 0 1meg
rdone TEST_DONE 0 1meg

xdut RFIN RFOUT VDD_PA VDDA VDDD VSS VSS_PA IREF PD TEST_EN CLK RST_N STROBE TSEL0 TSEL1
+ VTH_HI VTH_LO ATEST TEST_PASS TEST_FAIL TEST_DONE wold_tx

* Pass the read windows to the control block
.csparam det_from={t_vg2-t_read} det_to={t_vg2}
.csparam vg2_from={t_rep-t_read} vg2_to={t_rep}
.csparam rep_from={t_vg1-t_read} rep_to={t_vg1}
.csparam vg1_from={t_end-t_read} vg1_to={t_end}
.csparam t_end={t_end}

.save v(atest) v(xdut.xanalog.det) v(xdut.xanalog.rep) v(xdut.xanalog.vg1) v(xdut.xanalog.vg2)
.save v(xdut.sel_det) v(xdut.sel_rep) v(xdut.sel_vg1) v(xdut.sel_vg2)

.options num_threads=1 method=gear maxord=2
.control
set filetype=binary
tran 1n $&t_end 0 1n
write test_mux.raw

* Show that the bias held from the operating point
meas tran vg2_first_v find v(xdut.xanalog.vg2) at=1n
meas tran vg2_last_v find v(xdut.xanalog.vg2) at=$&t_end
meas tran vg1_first_v find v(xdut.xanalog.vg1) at=1n
meas tran vg1_last_v find v(xdut.xanalog.vg1) at=$&t_end
let vg2_drift_mv = 1e3 * abs(vg2_last_v - vg2_first_v)
let vg1_drift_mv = 1e3 * abs(vg1_last_v - vg1_first_v)

* Read ATEST and the selected node over the end of each window
meas tran det_atest_v avg v(atest) from=$&det_from to=$&det_to
meas tran det_node_v avg v(xdut.xanalog.det) from=$&det_from to=$&det_to
meas tran vg2_atest_v avg v(atest) from=$&vg2_from to=$&vg2_to
meas tran vg2_node_v avg v(xdut.xanalog.vg2) from=$&vg2_from to=$&vg2_to
meas tran rep_atest_v avg v(atest) from=$&rep_from to=$&rep_to
meas tran rep_node_v avg v(xdut.xanalog.rep) from=$&rep_from to=$&rep_to
meas tran vg1_atest_v avg v(atest) from=$&vg1_from to=$&vg1_to
meas tran vg1_node_v avg v(xdut.xanalog.vg1) from=$&vg1_from to=$&vg1_to

* Check that exactly the intended gate is closed in each window
meas tran det_gate_v find v(xdut.sel_det) at=$&det_to
meas tran vg2_gate_v find v(xdut.sel_vg2) at=$&vg2_to
meas tran rep_gate_v find v(xdut.sel_rep) at=$&rep_to
meas tran vg1_gate_v find v(xdut.sel_vg1) at=$&vg1_to

let det_error_mv = 1e3 * abs(det_atest_v - det_node_v)
let vg2_error_mv = 1e3 * abs(vg2_atest_v - vg2_node_v)
let rep_error_mv = 1e3 * abs(rep_atest_v - rep_node_v)
let vg1_error_mv = 1e3 * abs(vg1_atest_v - vg1_node_v)
compose error_cases values det_error_mv vg2_error_mv rep_error_mv vg1_error_mv
let error_mv = vecmax(error_cases)
compose gate_cases values det_gate_v vg2_gate_v rep_gate_v vg1_gate_v
let gate_low_v = vecmin(gate_cases)
print det_node_v vg2_node_v rep_node_v vg1_node_v
print det_error_mv vg2_error_mv rep_error_mv vg1_error_mv error_mv gate_low_v
print vg2_drift_mv vg1_drift_mv
.endc
.end
