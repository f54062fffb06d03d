wold-tx S-parameters with the real bias
* The sequencer holds its outputs low and PD is low, so the bias block sets the
* operating point that the two-port sees.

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
vdddd VDDD   0 {vddd}
vref  ref_supply 0 {vdd}
bref  ref_supply IREF i = 20u * min(1, max(0, (v(ref_supply) - v(IREF)) / 0.05))

* Logic pins
rpd   0 PD 100
rtest 0 TEST_EN 100
rclk  0 CLK 100
rrst  0 RST_N 100
rstb  0 STROBE 100
rts0  0 TSEL0 100
rts1  0 TSEL1 100
vthh  VTH_HI 0 0.9
vthl  VTH_LO 0 0.3

* Ports and loads
vport1 RFIN  0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50
ratest ATEST 0 1meg
catest ATEST 0 10p
rpass TEST_PASS 0 1meg
rfail TEST_FAIL 0 1meg
rdone TEST_DONE 0 1meg

xdut RFIN RFOUT VDD_PA VDDA VDDD VSS VSS_PA IREF PD TEST_EN CLK RST_N STROBE TSEL0 TSEL1
+ VTH_HI VTH_LO ATEST TEST_PASS TEST_FAIL TEST_DONE wold_tx

.options num_threads=1
.control
set filetype=binary
* Run one analysis only, because the co-simulated sequencer cannot be restarted.
sp lin 991 100meg 10g
write tx_sparam.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
