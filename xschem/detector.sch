v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Envelope detector} 40 0 0 0 0.6 0.6 {}
C {iopin.sym} 40 100 0 0 {name=p1 lab=RF}
C {opin.sym} 40 140 0 0 {name=p2 lab=DET}
C {opin.sym} 40 180 0 0 {name=p3 lab=REP}
C {ipin.sym} 40 220 0 0 {name=p4 lab=ENABLE}
C {iopin.sym} 40 260 0 0 {name=p5 lab=VDDA}
C {iopin.sym} 40 300 0 0 {name=p6 lab=VSS}
T {Enable inverter} 300 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 200 0 0 {name=M_ENABLE_P
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l1 sig_type=std_logic lab=ENABLE_B}
C {lab_pin.sym} 280 200 0 0 {name=l2 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 320 170 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 200 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {enable inverter, static only} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 200 0 0 {name=M_ENABLE_N
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 580 170 0 0 {name=l5 sig_type=std_logic lab=ENABLE_B}
C {lab_pin.sym} 540 200 0 0 {name=l6 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 580 230 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {enable inverter, static only} 600 240 0 0 0.2 0.2 {}
T {Gate bias chain} 300 320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 420 0 0 {name=M_BIAS_SWITCH
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 320 450 0 0 {name=l9 sig_type=std_logic lab=BIAS_TOP}
C {lab_pin.sym} 280 420 0 0 {name=l10 sig_type=std_logic lab=ENABLE_B}
C {lab_pin.sym} 320 390 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 420 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {opens the bias chain in power-down} 340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 420 0 0 {name=R_BIAS_TOP
W=0.35
L=280
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 390 0 0 {name=l13 sig_type=std_logic lab=BIAS_TOP}
C {lab_pin.sym} 560 450 0 0 {name=l14 sig_type=std_logic lab=BIAS_GATE}
C {lab_pin.sym} 540 420 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {260 kohm sets about 5 uA} 600 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 420 0 0 {name=M_BIAS_DIODE
W=15.0
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 840 390 0 0 {name=l16 sig_type=std_logic lab=BIAS_GATE}
C {lab_pin.sym} 800 420 0 0 {name=l17 sig_type=std_logic lab=BIAS_GATE}
C {lab_pin.sym} 840 450 0 0 {name=l18 sig_type=std_logic lab=BIAS_SOURCE}
C {lab_pin.sym} 840 420 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {quarter of a follower at a quarter of its current} 860 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 420 0 0 {name=R_BIAS_BOTTOM
W=0.35
L=70
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 390 0 0 {name=l20 sig_type=std_logic lab=BIAS_SOURCE}
C {lab_pin.sym} 1080 450 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 420 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {65 kohm lifts the diode source to about 0.35 V} 1120 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 420 0 0 {name=M_BIAS_CLAMP
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1360 390 0 0 {name=l23 sig_type=std_logic lab=BIAS_GATE}
C {lab_pin.sym} 1320 420 0 0 {name=l24 sig_type=std_logic lab=ENABLE_B}
C {lab_pin.sym} 1360 450 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 420 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {holds follower gates at VSS in power-down} 1380 460 0 0 0.2 0.2 {}
T {Gate feeds} 300 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 300 640 0 0 {name=R_GATE_DET
W=0.35
L=54
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 610 0 0 {name=l27 sig_type=std_logic lab=BIAS_GATE}
C {lab_pin.sym} 300 670 0 0 {name=l28 sig_type=std_logic lab=GATE_DET}
C {lab_pin.sym} 280 640 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {50 kohm, far above the divider reactance} 340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 640 0 0 {name=R_GATE_REP
W=0.35
L=54
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 610 0 0 {name=l30 sig_type=std_logic lab=BIAS_GATE}
C {lab_pin.sym} 560 670 0 0 {name=l31 sig_type=std_logic lab=GATE_REP}
C {lab_pin.sym} 540 640 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {same feed as the detector gate} 600 680 0 0 0.2 0.2 {}
T {Coupling divider} 300 760 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 860 0 0 {name=C_COUPLE model=cap_mim_m3_1 W=11.0 L=11.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 830 0 0 {name=l33 sig_type=std_logic lab=RF}
C {lab_pin.sym} 300 890 0 0 {name=l34 sig_type=std_logic lab=GATE_DET}
T {couples RFOUT to the follower gate} 340 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 860 0 0 {name=C_DIVIDE model=cap_mim_m3_1 W=8.0 L=8.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 830 0 0 {name=l35 sig_type=std_logic lab=GATE_DET}
C {lab_pin.sym} 560 890 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {sets the divider ratio near 0.53} 600 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 860 0 0 {name=C_REPLICA_GATE model=cap_mim_m3_1 W=11.0 L=11.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l37 sig_type=std_logic lab=GATE_REP}
C {lab_pin.sym} 820 890 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {loads the replica gate like the coupling capacitor} 860 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 860 0 0 {name=C_REPLICA_DIVIDE model=cap_mim_m3_1 W=8.0 L=8.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 830 0 0 {name=l39 sig_type=std_logic lab=GATE_REP}
C {lab_pin.sym} 1080 890 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {matches the divider capacitor} 1120 900 0 0 0.2 0.2 {}
T {Followers} 300 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1080 0 0 {name=M_FOLLOWER
W=60
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 320 1050 0 0 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 1080 0 0 {name=l42 sig_type=std_logic lab=GATE_DET}
C {lab_pin.sym} 320 1110 0 0 {name=l43 sig_type=std_logic lab=DET}
C {lab_pin.sym} 320 1080 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {weak inversion at 20 uA keeps the rectifier loss small} 340 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1080 0 0 {name=M_REPLICA
W=60
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 580 1050 0 0 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 1080 0 0 {name=l46 sig_type=std_logic lab=GATE_REP}
C {lab_pin.sym} 580 1110 0 0 {name=l47 sig_type=std_logic lab=REP}
C {lab_pin.sym} 580 1080 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {matched replica follower} 600 1120 0 0 0.2 0.2 {}
T {Hold capacitors} 300 1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1300 0 0 {name=C_HOLD_DET model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1270 0 0 {name=l49 sig_type=std_logic lab=DET}
C {lab_pin.sym} 300 1330 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {5 pF hold capacitor} 340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1300 0 0 {name=C_HOLD_REP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1270 0 0 {name=l51 sig_type=std_logic lab=REP}
C {lab_pin.sym} 560 1330 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {5 pF, so that the mux sees both nodes alike} 600 1340 0 0 0.2 0.2 {}
T {Wire loads} 300 1420 0 0 0.4 0.4 {}
C {capa.sym} 300 1520 0 0 {name=C_WIRE_RF
m=1
value=10f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 300 1490 0 0 {name=l53 sig_type=std_logic lab=RF}
C {lab_pin.sym} 300 1550 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {estimated wire load} 340 1560 0 0 0.2 0.2 {}
C {capa.sym} 560 1520 0 0 {name=C_WIRE_GATE_DET
m=1
value=3f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 560 1490 0 0 {name=l55 sig_type=std_logic lab=GATE_DET}
C {lab_pin.sym} 560 1550 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {estimated wire load} 600 1560 0 0 0.2 0.2 {}
C {capa.sym} 820 1520 0 0 {name=C_WIRE_GATE_REP
m=1
value=3f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 820 1490 0 0 {name=l57 sig_type=std_logic lab=GATE_REP}
C {lab_pin.sym} 820 1550 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {estimated wire load} 860 1560 0 0 0.2 0.2 {}
C {capa.sym} 1080 1520 0 0 {name=C_WIRE_DET
m=1
value=20f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 1080 1490 0 0 {name=l59 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1080 1550 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {estimated wire load} 1120 1560 0 0 0.2 0.2 {}
C {capa.sym} 1340 1520 0 0 {name=C_WIRE_REP
m=1
value=20f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 1340 1490 0 0 {name=l61 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1340 1550 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {estimated wire load} 1380 1560 0 0 0.2 0.2 {}
C {capa.sym} 1600 1520 0 0 {name=C_WIRE_BIAS
m=1
value=10f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 1600 1490 0 0 {name=l63 sig_type=std_logic lab=BIAS_GATE}
C {lab_pin.sym} 1600 1550 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {estimated wire load} 1640 1560 0 0 0.2 0.2 {}
