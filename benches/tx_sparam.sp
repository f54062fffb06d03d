wold-tx S-parameters with the real bias
* PD is low, so the bias block sets the operating point that the two-port sees.
* Four cases run in turn: an ideal supply, the package, and the package with
* 0.5 nH and 1 nH in the VG2 route from bias to pa_core. The logic inputs come
* through kit buffers, because a co-simulated sequencer cannot be reset between runs.

.include $ROOT/spice/coil.spice
.include $ROOT/spice/match_in.spice
.include $ROOT/spice/match_out.spice
.include $ROOT/spice/wold_tx.spice
.include $ROOT/benches/package.spice

.param supply_inductance=1n supply_resistance=0.1 ground_inductance=0.2n route_vg2=1p

* Supplies through the package
vpa   board_pa 0 {vdd}
xpackage board_pa VDD_PA VSS VSS_PA package supply_inductance={supply_inductance}
+ supply_resistance={supply_resistance} ground_inductance={ground_inductance}
vdda  VDDA   0 {vdd + vdda_offset}
vdddd VDDD   0 {vddd}
vref  ref_supply 0 {vdd + vdda_offset}
bref  ref_supply IREF i = 20u * iref_scale * min(1, max(0, (v(ref_supply) - v(IREF)) / 0.05))

* Logic pins, bias on by PD
rpd   0 PD 100
rtest 0 TEST_EN 100
vthh  VTH_HI 0 0.9
vthl  VTH_LO 0 0.3
xbias_request 0 0 0 VDDD VDDD TEST_BIAS sky130_fd_sc_hd__buf_2
xselect_det   0 0 0 VDDD VDDD SEL_DET sky130_fd_sc_hd__buf_2
xselect_rep   0 0 0 VDDD VDDD SEL_REP sky130_fd_sc_hd__buf_2
xselect_vg1   0 0 0 VDDD VDDD SEL_VG1 sky130_fd_sc_hd__buf_2
xselect_vg2   0 0 0 VDDD VDDD SEL_VG2 sky130_fd_sc_hd__buf_2
xhigh CMP_HI 0 0 VDDD VDDD high_load sky130_fd_sc_hd__buf_2
xlow  CMP_LO 0 0 VDDD VDDD low_load sky130_fd_sc_hd__buf_2

* Ports and loads
vport1 RFIN  0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50
ratest ATEST 0 1meg
catest ATEST 0 10p

xdut RFIN RFOUT VDD_PA VDDA VDDD VSS VSS_PA IREF PD TEST_EN VTH_HI VTH_LO ATEST
+ TEST_BIAS SEL_DET SEL_REP SEL_VG1 SEL_VG2 CMP_HI CMP_LO wold_tx_analog route_vg2={route_vg2}

.options num_threads=1
.control
set filetype=binary

* Run the package with its VG2 route cases
sp lin 991 100meg 10g
write package.raw s_1_1 s_1_2 s_2_1 s_2_2
alterparam route_vg2=0.5n
reset
sp lin 991 100meg 10g
write route_half.raw s_1_1 s_1_2 s_2_1 s_2_2
alterparam route_vg2=1n
reset
sp lin 991 100meg 10g
write route_one.raw s_1_1 s_1_2 s_2_1 s_2_2

* Shrink the bond wires to an ideal supply
alterparam route_vg2=1p
alterparam supply_inductance=1p
alterparam supply_resistance=1m
alterparam ground_inductance=1p
reset
sp lin 991 100meg 10g
write ideal.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
