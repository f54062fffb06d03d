v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias of wold-tx} -400 -1600 0 0 0.6 0.6 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PD}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TEST_BIAS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=TEST_EN}
C {opin.sym} -400 160 0 0 {name=p5 lab=VG1}
C {opin.sym} -400 240 0 0 {name=p7 lab=VG2}
C {iopin.sym} -400 280 0 0 {name=p8 lab=SINK_DET}
C {iopin.sym} -400 320 0 0 {name=p9 lab=SINK_REP}
C {iopin.sym} -400 360 0 0 {name=p10 lab=SINK_HI}
C {iopin.sym} -400 400 0 0 {name=p11 lab=SINK_LO}
C {opin.sym} -400 440 0 0 {name=p12 lab=ENABLE}
C {opin.sym} -400 480 0 0 {name=p13 lab=DISABLE}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VDDA}
C {iopin.sym} -400 560 0 0 {name=p15 lab=VDD_PA}
C {iopin.sym} -400 600 0 0 {name=p16 lab=VDDD}
C {iopin.sym} -400 640 0 0 {name=p17 lab=VSS}
T {Enable gate on VDDD, BIAS_ON = not PD or (TEST_BIAS and TEST_EN)} -200 -1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1400 0 0 {name=M_LOGIC_P1 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -1370 0 0 {name=l1 sig_type=std_logic lab=TEST_NAND}
C {lab_pin.sym} -20 -1400 0 0 {name=l2 sig_type=std_logic lab=TEST_BIAS}
C {lab_pin.sym} 20 -1430 0 0 {name=l3 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -1400 0 0 {name=l4 sig_type=std_logic lab=VDDD}
T {test NAND pull-up, L 0.5 at thick-oxide minimum, VDDD reaches 1.95 V} 40 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -1400 0 0 {name=M_LOGIC_P2 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -1370 0 0 {name=l5 sig_type=std_logic lab=TEST_NAND}
C {lab_pin.sym} 240 -1400 0 0 {name=l6 sig_type=std_logic lab=TEST_EN}
C {lab_pin.sym} 280 -1430 0 0 {name=l7 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 280 -1400 0 0 {name=l8 sig_type=std_logic lab=VDDD}
T {test NAND pull-up, L 0.5 at thick-oxide minimum, VDDD reaches 1.95 V} 300 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -1400 0 0 {name=M_LOGIC_N1 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -1430 0 0 {name=l9 sig_type=std_logic lab=TEST_NAND}
C {lab_pin.sym} 500 -1400 0 0 {name=l10 sig_type=std_logic lab=TEST_BIAS}
C {lab_pin.sym} 540 -1370 0 0 {name=l11 sig_type=std_logic lab=TEST_STACK}
C {lab_pin.sym} 540 -1400 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {test NAND stack, L 0.5 at thick-oxide minimum, VDDD reaches 1.95 V} 560 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -1400 0 0 {name=M_LOGIC_N2 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -1430 0 0 {name=l13 sig_type=std_logic lab=TEST_STACK}
C {lab_pin.sym} 760 -1400 0 0 {name=l14 sig_type=std_logic lab=TEST_EN}
C {lab_pin.sym} 800 -1370 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -1400 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {test NAND stack, L 0.5 at thick-oxide minimum, VDDD reaches 1.95 V} 820 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -1400 0 0 {name=M_LOGIC_P3 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -1370 0 0 {name=l17 sig_type=std_logic lab=BIAS_ON}
C {lab_pin.sym} 1020 -1400 0 0 {name=l18 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1060 -1430 0 0 {name=l19 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1060 -1400 0 0 {name=l20 sig_type=std_logic lab=VDDD}
T {enable NAND pull-up, L 0.5 at thick-oxide minimum, VDDD reaches 1.95 V} 1080 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -1400 0 0 {name=M_LOGIC_P4 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -1370 0 0 {name=l21 sig_type=std_logic lab=BIAS_ON}
C {lab_pin.sym} 1280 -1400 0 0 {name=l22 sig_type=std_logic lab=TEST_NAND}
C {lab_pin.sym} 1320 -1430 0 0 {name=l23 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1320 -1400 0 0 {name=l24 sig_type=std_logic lab=VDDD}
T {enable NAND pull-up, L 0.5 at thick-oxide minimum, VDDD reaches 1.95 V} 1340 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 -1400 0 0 {name=M_LOGIC_N3 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 -1430 0 0 {name=l25 sig_type=std_logic lab=BIAS_ON}
C {lab_pin.sym} 1540 -1400 0 0 {name=l26 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1580 -1370 0 0 {name=l27 sig_type=std_logic lab=ENABLE_STACK}
C {lab_pin.sym} 1580 -1400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {enable NAND stack, L 0.5 at thick-oxide minimum, VDDD reaches 1.95 V} 1600 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 -1400 0 0 {name=M_LOGIC_N4 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 -1430 0 0 {name=l29 sig_type=std_logic lab=ENABLE_STACK}
C {lab_pin.sym} 1800 -1400 0 0 {name=l30 sig_type=std_logic lab=TEST_NAND}
C {lab_pin.sym} 1840 -1370 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 -1400 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {enable NAND stack, L 0.5 at thick-oxide minimum, VDDD reaches 1.95 V} 1860 -1360 0 0 0.2 0.2 {}
T {Level shifter to VDDA. It falls to off with VDDD absent.} -200 -1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -1100 0 0 {name=M_SHIFT_N W=2.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 0 {name=l33 sig_type=std_logic lab=SHIFT_N}
C {lab_pin.sym} -20 -1100 0 0 {name=l34 sig_type=std_logic lab=BIAS_ON}
C {lab_pin.sym} 20 -1070 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -1100 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {beats the weak pull-up at VDDD 1.6 V} 40 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -1100 0 0 {name=M_SHIFT_P W=0.42 L=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -1070 0 0 {name=l37 sig_type=std_logic lab=SHIFT_N}
C {lab_pin.sym} 240 -1100 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -1130 0 0 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 -1100 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {weak pull-up, long L for about 2 uA} 300 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -1100 0 0 {name=M_ENABLE_P W=2.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -1070 0 0 {name=l41 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 500 -1100 0 0 {name=l42 sig_type=std_logic lab=SHIFT_N}
C {lab_pin.sym} 540 -1130 0 0 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 -1100 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {ENABLE driver} 560 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -1100 0 0 {name=M_ENABLE_N W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -1130 0 0 {name=l45 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 760 -1100 0 0 {name=l46 sig_type=std_logic lab=SHIFT_N}
C {lab_pin.sym} 800 -1070 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -1100 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {ENABLE driver} 820 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -1100 0 0 {name=M_DISABLE_P W=2.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -1070 0 0 {name=l49 sig_type=std_logic lab=DISABLE}
C {lab_pin.sym} 1020 -1100 0 0 {name=l50 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 1060 -1130 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 -1100 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {DISABLE driver} 1080 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -1100 0 0 {name=M_DISABLE_N W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -1130 0 0 {name=l53 sig_type=std_logic lab=DISABLE}
C {lab_pin.sym} 1280 -1100 0 0 {name=l54 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 1320 -1070 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -1100 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {DISABLE driver} 1340 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -1100 0 0 {name=M_LATE_P W=0.42 L=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 -1070 0 0 {name=l57 sig_type=std_logic lab=ENABLE_LATE}
C {lab_pin.sym} 1540 -1100 0 0 {name=l58 sig_type=std_logic lab=SHIFT_N}
C {lab_pin.sym} 1580 -1130 0 0 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 -1100 0 0 {name=l60 sig_type=std_logic lab=VDDA}
T {weak pull-up, rises in about 15 ns} 1600 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 -1100 0 0 {name=M_LATE_N W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 -1130 0 0 {name=l61 sig_type=std_logic lab=ENABLE_LATE}
C {lab_pin.sym} 1800 -1100 0 0 {name=l62 sig_type=std_logic lab=SHIFT_N}
C {lab_pin.sym} 1840 -1070 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 -1100 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {fast turn-off} 1860 -1060 0 0 0.2 0.2 {}
T {NMOS low-voltage cascode mirror and sinks} -200 -920 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -800 0 0 {name=R_N W=0.69 L=12.0 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -830 0 0 {name=l65 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 0 -770 0 0 {name=l66 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 -800 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {sets cascode headroom} 40 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 -800 0 0 {name=M_NC_IN W=48.0 L=1.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -830 0 0 {name=l68 sig_type=std_logic lab=NB}
C {lab_pin.sym} 240 -800 0 0 {name=l69 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 280 -770 0 0 {name=l70 sig_type=std_logic lab=NA_IN}
C {lab_pin.sym} 280 -800 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {wide cascode, low Vdsat} 300 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 -660 0 0 {name=M_N_IN W=48.0 L=1.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -690 0 0 {name=l72 sig_type=std_logic lab=NA_IN}
C {lab_pin.sym} 240 -660 0 0 {name=l73 sig_type=std_logic lab=NB}
C {lab_pin.sym} 280 -630 0 0 {name=l74 sig_type=std_logic lab=NS_IN}
C {lab_pin.sym} 280 -660 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {mirror unit, L 1 for matching} 300 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 -520 0 0 {name=M_N_SWITCH_IN W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -550 0 0 {name=l76 sig_type=std_logic lab=NS_IN}
C {lab_pin.sym} 240 -520 0 0 {name=l77 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 280 -490 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -520 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {source switch, about 10 mV drop} 300 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -800 0 0 {name=M_NC_DET W=48.0 L=1.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -830 0 0 {name=l80 sig_type=std_logic lab=SINK_DET}
C {lab_pin.sym} 760 -800 0 0 {name=l81 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 800 -770 0 0 {name=l82 sig_type=std_logic lab=NA_DET}
C {lab_pin.sym} 800 -800 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {wide cascode, low Vdsat} 820 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -660 0 0 {name=M_N_DET W=48.0 L=1.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -690 0 0 {name=l84 sig_type=std_logic lab=NA_DET}
C {lab_pin.sym} 760 -660 0 0 {name=l85 sig_type=std_logic lab=NB}
C {lab_pin.sym} 800 -630 0 0 {name=l86 sig_type=std_logic lab=NS_DET}
C {lab_pin.sym} 800 -660 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {mirror unit, L 1 for matching} 820 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -520 0 0 {name=M_N_SWITCH_DET W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -550 0 0 {name=l88 sig_type=std_logic lab=NS_DET}
C {lab_pin.sym} 760 -520 0 0 {name=l89 sig_type=std_logic lab=ENABLE_LATE}
C {lab_pin.sym} 800 -490 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -520 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {source switch, about 10 mV drop} 820 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -800 0 0 {name=M_NC_REP W=48.0 L=1.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -830 0 0 {name=l92 sig_type=std_logic lab=SINK_REP}
C {lab_pin.sym} 1280 -800 0 0 {name=l93 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1320 -770 0 0 {name=l94 sig_type=std_logic lab=NA_REP}
C {lab_pin.sym} 1320 -800 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {wide cascode, low Vdsat} 1340 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -660 0 0 {name=M_N_REP W=48.0 L=1.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -690 0 0 {name=l96 sig_type=std_logic lab=NA_REP}
C {lab_pin.sym} 1280 -660 0 0 {name=l97 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1320 -630 0 0 {name=l98 sig_type=std_logic lab=NS_REP}
C {lab_pin.sym} 1320 -660 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {mirror unit, L 1 for matching} 1340 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -520 0 0 {name=M_N_SWITCH_REP W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -550 0 0 {name=l100 sig_type=std_logic lab=NS_REP}
C {lab_pin.sym} 1280 -520 0 0 {name=l101 sig_type=std_logic lab=ENABLE_LATE}
C {lab_pin.sym} 1320 -490 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -520 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {source switch, about 10 mV drop} 1340 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 -800 0 0 {name=M_NC_HI W=48.0 L=1.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 -830 0 0 {name=l104 sig_type=std_logic lab=SINK_HI}
C {lab_pin.sym} 1800 -800 0 0 {name=l105 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1840 -770 0 0 {name=l106 sig_type=std_logic lab=NA_HI}
C {lab_pin.sym} 1840 -800 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {wide cascode, low Vdsat} 1860 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 -660 0 0 {name=M_N_HI W=48.0 L=1.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 -690 0 0 {name=l108 sig_type=std_logic lab=NA_HI}
C {lab_pin.sym} 1800 -660 0 0 {name=l109 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1840 -630 0 0 {name=l110 sig_type=std_logic lab=NS_HI}
C {lab_pin.sym} 1840 -660 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {mirror unit, L 1 for matching} 1860 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 -520 0 0 {name=M_N_SWITCH_HI W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 -550 0 0 {name=l112 sig_type=std_logic lab=NS_HI}
C {lab_pin.sym} 1800 -520 0 0 {name=l113 sig_type=std_logic lab=ENABLE_LATE}
C {lab_pin.sym} 1840 -490 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 -520 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {source switch, about 10 mV drop} 1860 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 -800 0 0 {name=M_NC_LO W=48.0 L=1.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2360 -830 0 0 {name=l116 sig_type=std_logic lab=SINK_LO}
C {lab_pin.sym} 2320 -800 0 0 {name=l117 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2360 -770 0 0 {name=l118 sig_type=std_logic lab=NA_LO}
C {lab_pin.sym} 2360 -800 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {wide cascode, low Vdsat} 2380 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 -660 0 0 {name=M_N_LO W=48.0 L=1.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2360 -690 0 0 {name=l120 sig_type=std_logic lab=NA_LO}
C {lab_pin.sym} 2320 -660 0 0 {name=l121 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2360 -630 0 0 {name=l122 sig_type=std_logic lab=NS_LO}
C {lab_pin.sym} 2360 -660 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {mirror unit, L 1 for matching} 2380 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 -520 0 0 {name=M_N_SWITCH_LO W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2360 -550 0 0 {name=l124 sig_type=std_logic lab=NS_LO}
C {lab_pin.sym} 2320 -520 0 0 {name=l125 sig_type=std_logic lab=ENABLE_LATE}
C {lab_pin.sym} 2360 -490 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 -520 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {source switch, about 10 mV drop} 2380 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2860 -800 0 0 {name=M_NC_PMOS W=48.0 L=1.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2880 -830 0 0 {name=l128 sig_type=std_logic lab=PC}
C {lab_pin.sym} 2840 -800 0 0 {name=l129 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2880 -770 0 0 {name=l130 sig_type=std_logic lab=NA_PMOS}
C {lab_pin.sym} 2880 -800 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {wide cascode, low Vdsat} 2900 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2860 -660 0 0 {name=M_N_PMOS W=48.0 L=1.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2880 -690 0 0 {name=l132 sig_type=std_logic lab=NA_PMOS}
C {lab_pin.sym} 2840 -660 0 0 {name=l133 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2880 -630 0 0 {name=l134 sig_type=std_logic lab=NS_PMOS}
C {lab_pin.sym} 2880 -660 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {mirror unit, L 1 for matching} 2900 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2860 -520 0 0 {name=M_N_SWITCH_PMOS W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2880 -550 0 0 {name=l136 sig_type=std_logic lab=NS_PMOS}
C {lab_pin.sym} 2840 -520 0 0 {name=l137 sig_type=std_logic lab=ENABLE_LATE}
C {lab_pin.sym} 2880 -490 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 -520 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {source switch, about 10 mV drop} 2900 -480 0 0 0.2 0.2 {}
T {PMOS low-voltage cascode mirror into the replica} -200 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R_P W=0.69 L=30.0 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l140 sig_type=std_logic lab=PB}
C {lab_pin.sym} 0 -270 0 0 {name=l141 sig_type=std_logic lab=PC}
C {lab_pin.sym} -20 -300 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {sets PMOS cascode headroom} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -300 0 0 {name=M_P_IN W=10.6 L=1.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -270 0 0 {name=l143 sig_type=std_logic lab=PA_IN}
C {lab_pin.sym} 240 -300 0 0 {name=l144 sig_type=std_logic lab=PB}
C {lab_pin.sym} 280 -330 0 0 {name=l145 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 -300 0 0 {name=l146 sig_type=std_logic lab=VDDA}
T {input unit, 6 % wide to trim I_Q} 300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -160 0 0 {name=M_PC_IN W=10.6 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -130 0 0 {name=l147 sig_type=std_logic lab=PB}
C {lab_pin.sym} 240 -160 0 0 {name=l148 sig_type=std_logic lab=PC}
C {lab_pin.sym} 280 -190 0 0 {name=l149 sig_type=std_logic lab=PA_IN}
C {lab_pin.sym} 280 -160 0 0 {name=l150 sig_type=std_logic lab=VDDA}
T {input cascode, same width} 300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -300 0 0 {name=M_P_REPLICA1 W=10.0 L=1.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -270 0 0 {name=l151 sig_type=std_logic lab=PA_REPLICA}
C {lab_pin.sym} 500 -300 0 0 {name=l152 sig_type=std_logic lab=PB}
C {lab_pin.sym} 540 -330 0 0 {name=l153 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 -300 0 0 {name=l154 sig_type=std_logic lab=VDDA}
T {replica leg unit} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -160 0 0 {name=M_PC_REPLICA1 W=10.0 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -130 0 0 {name=l155 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 500 -160 0 0 {name=l156 sig_type=std_logic lab=PC}
C {lab_pin.sym} 540 -190 0 0 {name=l157 sig_type=std_logic lab=PA_REPLICA}
C {lab_pin.sym} 540 -160 0 0 {name=l158 sig_type=std_logic lab=VDDA}
T {replica leg cascode} 560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -300 0 0 {name=M_P_REPLICA2 W=10.0 L=1.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -270 0 0 {name=l159 sig_type=std_logic lab=PA_REPLICA}
C {lab_pin.sym} 760 -300 0 0 {name=l160 sig_type=std_logic lab=PB}
C {lab_pin.sym} 800 -330 0 0 {name=l161 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 -300 0 0 {name=l162 sig_type=std_logic lab=VDDA}
T {replica leg unit} 820 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -160 0 0 {name=M_PC_REPLICA2 W=10.0 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l163 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 760 -160 0 0 {name=l164 sig_type=std_logic lab=PC}
C {lab_pin.sym} 800 -190 0 0 {name=l165 sig_type=std_logic lab=PA_REPLICA}
C {lab_pin.sym} 800 -160 0 0 {name=l166 sig_type=std_logic lab=VDDA}
T {replica leg cascode} 820 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -300 0 0 {name=M_P_REPLICA3 W=10.0 L=1.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 0 {name=l167 sig_type=std_logic lab=PA_REPLICA}
C {lab_pin.sym} 1020 -300 0 0 {name=l168 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1060 -330 0 0 {name=l169 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 -300 0 0 {name=l170 sig_type=std_logic lab=VDDA}
T {replica leg unit} 1080 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -160 0 0 {name=M_PC_REPLICA3 W=10.0 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 0 {name=l171 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 1020 -160 0 0 {name=l172 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1060 -190 0 0 {name=l173 sig_type=std_logic lab=PA_REPLICA}
C {lab_pin.sym} 1060 -160 0 0 {name=l174 sig_type=std_logic lab=VDDA}
T {replica leg cascode} 1080 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -300 0 0 {name=M_P_REPLICA4 W=10.0 L=1.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 0 {name=l175 sig_type=std_logic lab=PA_REPLICA}
C {lab_pin.sym} 1280 -300 0 0 {name=l176 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1320 -330 0 0 {name=l177 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 -300 0 0 {name=l178 sig_type=std_logic lab=VDDA}
T {replica leg unit} 1340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -160 0 0 {name=M_PC_REPLICA4 W=10.0 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l179 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 1280 -160 0 0 {name=l180 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1320 -190 0 0 {name=l181 sig_type=std_logic lab=PA_REPLICA}
C {lab_pin.sym} 1320 -160 0 0 {name=l182 sig_type=std_logic lab=VDDA}
T {replica leg cascode} 1340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -300 0 0 {name=M_P_REPLICA5 W=10.0 L=1.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 -270 0 0 {name=l183 sig_type=std_logic lab=PA_REPLICA}
C {lab_pin.sym} 1540 -300 0 0 {name=l184 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1580 -330 0 0 {name=l185 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 -300 0 0 {name=l186 sig_type=std_logic lab=VDDA}
T {replica leg unit} 1600 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -160 0 0 {name=M_PC_REPLICA5 W=10.0 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 0 {name=l187 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 1540 -160 0 0 {name=l188 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1580 -190 0 0 {name=l189 sig_type=std_logic lab=PA_REPLICA}
C {lab_pin.sym} 1580 -160 0 0 {name=l190 sig_type=std_logic lab=VDDA}
T {replica leg cascode} 1600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 -300 0 0 {name=M_P_OFF W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2360 -270 0 0 {name=l191 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2320 -300 0 0 {name=l192 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 2360 -330 0 0 {name=l193 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2360 -300 0 0 {name=l194 sig_type=std_logic lab=VDDA}
T {holds PMOS mirror off} 2380 -260 0 0 0.2 0.2 {}
T {VG1 pull-down} -200 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=M_VG1_OFF W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l199 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 240 0 0 0 {name=l200 sig_type=std_logic lab=DISABLE}
C {lab_pin.sym} 280 30 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {pulls VG1 down in power-down} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 400 0 0 {name=M_RELEASE_SENSE1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l212 sig_type=std_logic lab=RELEASE_A}
C {lab_pin.sym} 2060 400 0 0 {name=l213 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 2100 430 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 400 0 0 {name=l215 sig_type=std_logic lab=VSS}
T {M1R finger, sets the trip} 2120 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 400 0 0 {name=M_RELEASE_SENSE2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 370 0 0 {name=l216 sig_type=std_logic lab=RELEASE_A}
C {lab_pin.sym} 2320 400 0 0 {name=l217 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 2360 430 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 400 0 0 {name=l219 sig_type=std_logic lab=VSS}
T {M1R finger, sets the trip} 2380 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 400 0 0 {name=M_RELEASE_CASCODE W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l220 sig_type=std_logic lab=RELEASE_N}
C {lab_pin.sym} 240 400 0 0 {name=l221 sig_type=std_logic lab=BIAS_ON}
C {lab_pin.sym} 280 430 0 0 {name=l222 sig_type=std_logic lab=RELEASE_A}
C {lab_pin.sym} 280 400 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {shields the thin device} 300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 400 0 0 {name=M_RELEASE_PULLUP W=0.42 L=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 430 0 0 {name=l224 sig_type=std_logic lab=RELEASE_N}
C {lab_pin.sym} 1800 400 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 370 0 0 {name=l226 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1840 400 0 0 {name=l227 sig_type=std_logic lab=VDDA}
T {weak pull-up sets the trip current} 1860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 400 0 0 {name=M_RELEASE_OFF W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l228 sig_type=std_logic lab=RELEASE_N}
C {lab_pin.sym} 500 400 0 0 {name=l229 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 540 370 0 0 {name=l230 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 400 0 0 {name=l231 sig_type=std_logic lab=VDDA}
T {holds VG2 off in power-down} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 400 0 0 {name=M_RELEASE_INV_P W=2.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 430 0 0 {name=l232 sig_type=std_logic lab=RELEASE}
C {lab_pin.sym} 760 400 0 0 {name=l233 sig_type=std_logic lab=RELEASE_N}
C {lab_pin.sym} 800 370 0 0 {name=l234 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 400 0 0 {name=l235 sig_type=std_logic lab=VDDA}
T {release buffer} 820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 400 0 0 {name=M_RELEASE_INV_N W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l236 sig_type=std_logic lab=RELEASE}
C {lab_pin.sym} 1020 400 0 0 {name=l237 sig_type=std_logic lab=RELEASE_N}
C {lab_pin.sym} 1060 430 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 400 0 0 {name=l239 sig_type=std_logic lab=VSS}
T {release buffer} 1080 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 400 0 0 {name=M_HOLD_INV_P W=2.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l240 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1280 400 0 0 {name=l241 sig_type=std_logic lab=RELEASE}
C {lab_pin.sym} 1320 370 0 0 {name=l242 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 400 0 0 {name=l243 sig_type=std_logic lab=VDDA}
T {hold driver} 1340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 400 0 0 {name=M_HOLD_INV_N W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l244 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1540 400 0 0 {name=l245 sig_type=std_logic lab=RELEASE}
C {lab_pin.sym} 1580 430 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 400 0 0 {name=l247 sig_type=std_logic lab=VSS}
T {hold driver} 1600 440 0 0 0.2 0.2 {}
T {VG2 divider on VDD_PA} -200 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=M_DIVIDER_TOP W=24.0 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l248 sig_type=std_logic lab=DIVIDER_TOP}
C {lab_pin.sym} -20 800 0 0 {name=l249 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 20 770 0 0 {name=l250 sig_type=std_logic lab=VDD_PA}
C {lab_pin.sym} 20 800 0 0 {name=l251 sig_type=std_logic lab=VDD_PA}
T {divider switch, Ron about 2 % of R_top} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 800 0 0 {name=R_TOP W=0.35 L=14.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l252 sig_type=std_logic lab=DIVIDER_TOP}
C {lab_pin.sym} 260 830 0 0 {name=l253 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 240 800 0 0 {name=l254 sig_type=std_logic lab=VSS}
T {divider unit, 15 kohm} 300 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 800 0 0 {name=R_BOTTOM1 W=0.35 L=14.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l255 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 520 830 0 0 {name=l256 sig_type=std_logic lab=DIVIDER_MID}
C {lab_pin.sym} 500 800 0 0 {name=l257 sig_type=std_logic lab=VSS}
T {divider unit, 15 kohm} 560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 800 0 0 {name=R_BOTTOM2 W=0.35 L=14.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 780 770 0 0 {name=l258 sig_type=std_logic lab=DIVIDER_MID}
C {lab_pin.sym} 780 830 0 0 {name=l259 sig_type=std_logic lab=DIVIDER_LOW}
C {lab_pin.sym} 760 800 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {divider unit, 15 kohm} 820 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 800 0 0 {name=M_VG2_OFF W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l261 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 1020 800 0 0 {name=l262 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1060 830 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 800 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {pulls VG2 down until released} 1080 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 1000 0 0 {name=R_BOTTOM3 W=0.35 L=14.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 780 970 0 0 {name=l400 sig_type=std_logic lab=DIVIDER_LOW}
C {lab_pin.sym} 780 1030 0 0 {name=l401 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 1000 0 0 {name=l402 sig_type=std_logic lab=VSS}
T {divider unit, 15 kohm, three below one set VG2 at 0.75 VDD_PA} 820 1040 0 0 0.2 0.2 {}
