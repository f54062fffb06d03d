* wold-tx macro
* wold_tx_analog holds every analog block, and wold_tx adds the sequencer.
* Estimated wire loads (c_wire_*) stand for the routes between blocks until the
* macro is drawn. They are plain capacitors because they model metal, not devices.
* VSS_PA is the power stage's own ground, for M1's source, its replica and the
* snubber, on bond wires apart from VSS. route_vg2 is the inductance
* of the VG2 route from bias to pa_core, which capacitance-only extraction misses.

.subckt wold_tx_analog RFIN RFOUT VDD_PA VDDA VDDD VSS VSS_PA IREF PD TEST_EN VTH_HI VTH_LO ATEST
+ TEST_BIAS SEL_DET SEL_REP SEL_VG1 SEL_VG2 CMP_HI CMP_LO route_vg2=1p

* Power stage
xmatch_in  RFIN GATE VSS match_in
xpa        GATE DRAIN VG1 VG2_CORE VDD_PA VSS VSS_PA pa_core
xmatch_out DRAIN RFOUT VDD_PA VSS match_out
l_route_vg2 VG2 VG2_CORE {route_vg2}

* Bias
xbias IREF PD TEST_BIAS TEST_EN VG1 VG2 DET REP SINK_HI SINK_LO ENABLE DISABLE
+ VDDA VDD_PA VDDD VSS bias

* Test path
xdetector     RFOUT DET REP ENABLE VDDA VSS detector
xcompare_high DET VTH_HI CMP_HI SINK_HI ENABLE DISABLE VDDA VDDD VSS comparator
xcompare_low  DET VTH_LO CMP_LO SINK_LO ENABLE DISABLE VDDA VDDD VSS comparator
xmux DET REP VG1 VG2 ATEST SEL_DET SEL_REP SEL_VG1 SEL_VG2 VDDA VDDD VSS test_mux

* Estimate wire loads
c_wire_gate  GATE  VSS 20f
c_wire_drain DRAIN VSS_PA 30f
c_wire_rfout RFOUT VSS 30f
c_wire_det   DET   VSS 10f
c_wire_rep   REP   VSS 10f
c_wire_vg1   VG1   VSS 15f
c_wire_vg2   VG2   VSS 15f
c_wire_atest ATEST VSS 20f
.ends wold_tx_analog

.subckt wold_tx RFIN RFOUT VDD_PA VDDA VDDD VSS VSS_PA IREF PD TEST_EN CLK RST_N STROBE
+ TSEL0 TSEL1 VTH_HI VTH_LO ATEST TEST_PASS TEST_FAIL TEST_DONE

xanalog RFIN RFOUT VDD_PA VDDA VDDD VSS VSS_PA IREF PD TEST_EN VTH_HI VTH_LO ATEST
+ TEST_BIAS SEL_DET SEL_REP SEL_VG1 SEL_VG2 CMP_HI CMP_LO wold_tx_analog

xsequencer CLK RST_N TEST_EN STROBE TSEL0 TSEL1 CMP_HI CMP_LO TEST_BIAS
+ SEL_DET SEL_REP SEL_VG1 SEL_VG2 TEST_PASS TEST_FAIL TEST_DONE VDDD VSS test_sequencer
.ends wold_tx
