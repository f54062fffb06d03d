v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold comparator} 40 0 0 0 0.6 0.6 {}
C {ipin.sym} 40 100 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 140 0 0 {name=p2 lab=INN}
C {opin.sym} 40 180 0 0 {name=p3 lab=OUT}
C {iopin.sym} 40 220 0 0 {name=p4 lab=SINK}
C {ipin.sym} 40 260 0 0 {name=p5 lab=ENABLE}
C {ipin.sym} 40 300 0 0 {name=p6 lab=DISABLE}
C {iopin.sym} 40 340 0 0 {name=p7 lab=VDDA}
C {iopin.sym} 40 380 0 0 {name=p8 lab=VDDD}
C {iopin.sym} 40 420 0 0 {name=p9 lab=VSS}
T {Bias diode} 300 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 200 0 0 {name=M_BIAS_DIODE
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l1 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 280 200 0 0 {name=l2 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 320 170 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 200 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {carries the 20 uA sink, wide for a low tail headroom} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 200 0 0 {name=M_BIAS_CLAMP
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
C {lab_pin.sym} 580 230 0 0 {name=l5 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 540 200 0 0 {name=l6 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 580 170 0 0 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 200 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {pulls the bias gate to VDDA in power-down} 600 240 0 0 0.2 0.2 {}
T {Input stage} 300 320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 420 0 0 {name=M_TAIL
W=20
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 320 450 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 420 0 0 {name=l10 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 320 390 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 420 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {half the diode, 10 uA tail} 340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 420 0 0 {name=M_INPUT_POSITIVE
W=80
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l13 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 540 420 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 580 390 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 420 0 0 {name=l16 sig_type=std_logic lab=TAIL}
T {weak inversion for headroom at 0.95 V, own well} 600 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 420 0 0 {name=M_INPUT_NEGATIVE
W=80
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 840 450 0 0 {name=l17 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 800 420 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 840 390 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 840 420 0 0 {name=l20 sig_type=std_logic lab=TAIL}
T {matches the positive input} 860 460 0 0 0.2 0.2 {}
T {Hysteresis load} 300 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 640 0 0 {name=M_LOAD_LEFT
W=6.0
L=2.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 320 610 0 0 {name=l21 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 280 640 0 0 {name=l22 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 320 670 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 640 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {long diode for matching, W/L of 3 for headroom at 0.2 V} 340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 640 0 0 {name=M_LOAD_RIGHT
W=6.0
L=2.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 580 610 0 0 {name=l25 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 540 640 0 0 {name=l26 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 580 670 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 640 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {matches the left diode} 600 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 640 0 0 {name=M_CROSS_LEFT
W=6.3
L=2.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 840 610 0 0 {name=l29 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 800 640 0 0 {name=l30 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 840 670 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 640 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {1.05 times the diode sets the hysteresis} 860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 640 0 0 {name=M_CROSS_RIGHT
W=6.3
L=2.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1100 610 0 0 {name=l33 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 1060 640 0 0 {name=l34 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 1100 670 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 640 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {matches the left cross device} 1120 680 0 0 0.2 0.2 {}
T {Second stage} 300 760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 860 0 0 {name=M_SECOND
W=4.5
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
C {lab_pin.sym} 320 830 0 0 {name=l37 sig_type=std_logic lab=STAGE2}
C {lab_pin.sym} 280 860 0 0 {name=l38 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 320 890 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 860 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {short device, three times the diode current on little gate area} 340 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 860 0 0 {name=M_SECOND_LOAD
W=20
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 580 890 0 0 {name=l41 sig_type=std_logic lab=STAGE2}
C {lab_pin.sym} 540 860 0 0 {name=l42 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 580 830 0 0 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 860 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {10 uA second-stage source} 600 900 0 0 0.2 0.2 {}
T {Power-down clamps} 300 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1080 0 0 {name=M_CLAMP_LEFT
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
C {lab_pin.sym} 320 1050 0 0 {name=l45 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 280 1080 0 0 {name=l46 sig_type=std_logic lab=DISABLE}
C {lab_pin.sym} 320 1110 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1080 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {holds the left node at VSS} 340 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1080 0 0 {name=M_CLAMP_RIGHT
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
C {lab_pin.sym} 580 1050 0 0 {name=l49 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 540 1080 0 0 {name=l50 sig_type=std_logic lab=DISABLE}
C {lab_pin.sym} 580 1110 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1080 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {holds the right node at VSS} 600 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 1080 0 0 {name=M_CLAMP_STAGE2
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
C {lab_pin.sym} 840 1050 0 0 {name=l53 sig_type=std_logic lab=STAGE2}
C {lab_pin.sym} 800 1080 0 0 {name=l54 sig_type=std_logic lab=DISABLE}
C {lab_pin.sym} 840 1110 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1080 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {holds the second stage low, so OUT is low} 860 1120 0 0 0.2 0.2 {}
T {Output inverters} 300 1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1300 0 0 {name=M_SHIFT_P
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
C {lab_pin.sym} 320 1330 0 0 {name=l57 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 280 1300 0 0 {name=l58 sig_type=std_logic lab=STAGE2}
C {lab_pin.sym} 320 1270 0 0 {name=l59 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 320 1300 0 0 {name=l60 sig_type=std_logic lab=VDDD}
T {VDDA-level input, off above VDDD} 340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1300 0 0 {name=M_SHIFT_N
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
C {lab_pin.sym} 580 1270 0 0 {name=l61 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 540 1300 0 0 {name=l62 sig_type=std_logic lab=STAGE2}
C {lab_pin.sym} 580 1330 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1300 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {thick gate takes the VDDA swing} 600 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 1300 0 0 {name=M_OUT_P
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
C {lab_pin.sym} 840 1330 0 0 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 800 1300 0 0 {name=l66 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 840 1270 0 0 {name=l67 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 840 1300 0 0 {name=l68 sig_type=std_logic lab=VDDD}
T {output inverter on VDDD} 860 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1300 0 0 {name=M_OUT_N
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
C {lab_pin.sym} 1100 1270 0 0 {name=l69 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1060 1300 0 0 {name=l70 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 1100 1330 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1300 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {output inverter on VDDD} 1120 1340 0 0 0.2 0.2 {}
T {Wire loads} 300 1420 0 0 0.4 0.4 {}
C {capa.sym} 300 1520 0 0 {name=C_WIRE_LEFT
m=1
value=5f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 300 1490 0 0 {name=l73 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 300 1550 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {estimated wire load} 340 1560 0 0 0.2 0.2 {}
C {capa.sym} 560 1520 0 0 {name=C_WIRE_RIGHT
m=1
value=5f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 560 1490 0 0 {name=l75 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 560 1550 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {estimated wire load} 600 1560 0 0 0.2 0.2 {}
C {capa.sym} 820 1520 0 0 {name=C_WIRE_TAIL
m=1
value=5f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 820 1490 0 0 {name=l77 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 1550 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {estimated wire load} 860 1560 0 0 0.2 0.2 {}
C {capa.sym} 1080 1520 0 0 {name=C_WIRE_STAGE2
m=1
value=5f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 1080 1490 0 0 {name=l79 sig_type=std_logic lab=STAGE2}
C {lab_pin.sym} 1080 1550 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {estimated wire load} 1120 1560 0 0 0.2 0.2 {}
C {capa.sym} 1340 1520 0 0 {name=C_WIRE_OUT
m=1
value=10f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 1340 1490 0 0 {name=l81 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1340 1550 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {estimated wire load} 1380 1560 0 0 0.2 0.2 {}
