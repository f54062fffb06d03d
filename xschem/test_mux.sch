v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Analog test mux} 40 0 0 0 0.6 0.6 {}
C {ipin.sym} 40 100 0 0 {name=p1 lab=DET}
C {ipin.sym} 40 140 0 0 {name=p2 lab=REP}
C {ipin.sym} 40 180 0 0 {name=p3 lab=VG1}
C {ipin.sym} 40 220 0 0 {name=p4 lab=VG2}
C {opin.sym} 40 260 0 0 {name=p5 lab=ATEST}
C {ipin.sym} 40 300 0 0 {name=p6 lab=SEL_DET}
C {ipin.sym} 40 340 0 0 {name=p7 lab=SEL_REP}
C {ipin.sym} 40 380 0 0 {name=p8 lab=SEL_VG1}
C {ipin.sym} 40 420 0 0 {name=p9 lab=SEL_VG2}
C {iopin.sym} 40 460 0 0 {name=p10 lab=VDDA}
C {iopin.sym} 40 500 0 0 {name=p11 lab=VDDD}
C {iopin.sym} 40 540 0 0 {name=p12 lab=VSS}
T {DET channel} 300 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 200 0 0 {name=M_DET_INVERT_P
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
C {lab_pin.sym} 320 230 0 0 {name=l1 sig_type=std_logic lab=DET_SELECT_B}
C {lab_pin.sym} 280 200 0 0 {name=l2 sig_type=std_logic lab=SEL_DET}
C {lab_pin.sym} 320 170 0 0 {name=l3 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 320 200 0 0 {name=l4 sig_type=std_logic lab=VDDD}
T {VDDD inverter, low with VDDD absent} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 200 0 0 {name=M_DET_INVERT_N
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
C {lab_pin.sym} 580 170 0 0 {name=l5 sig_type=std_logic lab=DET_SELECT_B}
C {lab_pin.sym} 540 200 0 0 {name=l6 sig_type=std_logic lab=SEL_DET}
C {lab_pin.sym} 580 230 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {VDDD inverter} 600 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 200 0 0 {name=M_DET_PULL_SET
W=4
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
C {lab_pin.sym} 840 170 0 0 {name=l9 sig_type=std_logic lab=DET_SET}
C {lab_pin.sym} 800 200 0 0 {name=l10 sig_type=std_logic lab=SEL_DET}
C {lab_pin.sym} 840 230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {outpulls the latch at 1.6 V gate drive} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 200 0 0 {name=M_DET_PULL_RESET
W=4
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
C {lab_pin.sym} 1100 170 0 0 {name=l13 sig_type=std_logic lab=DET_RESET}
C {lab_pin.sym} 1060 200 0 0 {name=l14 sig_type=std_logic lab=DET_SELECT_B}
C {lab_pin.sym} 1100 230 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {outpulls the latch at 1.6 V gate drive} 1120 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1340 200 0 0 {name=M_DET_LATCH_SET
W=0.42
L=1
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
C {lab_pin.sym} 1360 230 0 0 {name=l17 sig_type=std_logic lab=DET_SET}
C {lab_pin.sym} 1320 200 0 0 {name=l18 sig_type=std_logic lab=DET_RESET}
C {lab_pin.sym} 1360 170 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1360 200 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {weak latch device} 1380 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 200 0 0 {name=M_DET_LATCH_RESET
W=0.42
L=1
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
C {lab_pin.sym} 1620 230 0 0 {name=l21 sig_type=std_logic lab=DET_RESET}
C {lab_pin.sym} 1580 200 0 0 {name=l22 sig_type=std_logic lab=DET_SET}
C {lab_pin.sym} 1620 170 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 200 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {weak latch device} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 200 0 0 {name=M_DET_DEFAULT_SUPPLY
W=0.42
L=2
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
C {lab_pin.sym} 1880 230 0 0 {name=l25 sig_type=std_logic lab=DET_STACK}
C {lab_pin.sym} 1840 200 0 0 {name=l26 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1880 170 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1880 200 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {conducts only when VDDD is absent} 1900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 200 0 0 {name=M_DET_DEFAULT_SELECT
W=0.42
L=2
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
C {lab_pin.sym} 2140 230 0 0 {name=l29 sig_type=std_logic lab=DET_SET}
C {lab_pin.sym} 2100 200 0 0 {name=l30 sig_type=std_logic lab=SEL_DET}
C {lab_pin.sym} 2140 170 0 0 {name=l31 sig_type=std_logic lab=DET_STACK}
C {lab_pin.sym} 2140 200 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {stacked with the select to cut leakage when on} 2160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 420 0 0 {name=M_DET_DRIVE_N_P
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
C {lab_pin.sym} 320 450 0 0 {name=l33 sig_type=std_logic lab=DET_GATE_N}
C {lab_pin.sym} 280 420 0 0 {name=l34 sig_type=std_logic lab=DET_SET}
C {lab_pin.sym} 320 390 0 0 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 420 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {drives the NMOS gate} 340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 420 0 0 {name=M_DET_DRIVE_N_N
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
C {lab_pin.sym} 580 390 0 0 {name=l37 sig_type=std_logic lab=DET_GATE_N}
C {lab_pin.sym} 540 420 0 0 {name=l38 sig_type=std_logic lab=DET_SET}
C {lab_pin.sym} 580 450 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 420 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {drives the NMOS gate} 600 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 420 0 0 {name=M_DET_DRIVE_P_P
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
C {lab_pin.sym} 840 450 0 0 {name=l41 sig_type=std_logic lab=DET_GATE_P}
C {lab_pin.sym} 800 420 0 0 {name=l42 sig_type=std_logic lab=DET_GATE_N}
C {lab_pin.sym} 840 390 0 0 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 840 420 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {drives the PMOS gate} 860 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 420 0 0 {name=M_DET_DRIVE_P_N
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
C {lab_pin.sym} 1100 390 0 0 {name=l45 sig_type=std_logic lab=DET_GATE_P}
C {lab_pin.sym} 1060 420 0 0 {name=l46 sig_type=std_logic lab=DET_GATE_N}
C {lab_pin.sym} 1100 450 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 420 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {drives the PMOS gate} 1120 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 420 0 0 {name=M_DET_PASS_N
W=20
L=0.5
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
C {lab_pin.sym} 1360 390 0 0 {name=l49 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1320 420 0 0 {name=l50 sig_type=std_logic lab=DET_GATE_N}
C {lab_pin.sym} 1360 450 0 0 {name=l51 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 1360 420 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {passes nodes below 0.95 V} 1380 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 420 0 0 {name=M_DET_PASS_P
W=40
L=0.5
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
C {lab_pin.sym} 1620 450 0 0 {name=l53 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1580 420 0 0 {name=l54 sig_type=std_logic lab=DET_GATE_P}
C {lab_pin.sym} 1620 390 0 0 {name=l55 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 1620 420 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {passes nodes above 1.5 V} 1640 460 0 0 0.2 0.2 {}
C {capa.sym} 1860 420 0 0 {name=C_WIRE_DET_SET
m=1
value=3f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 1860 390 0 0 {name=l57 sig_type=std_logic lab=DET_SET}
C {lab_pin.sym} 1860 450 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {estimated wire load} 1900 460 0 0 0.2 0.2 {}
C {capa.sym} 2120 420 0 0 {name=C_WIRE_DET_RESET
m=1
value=3f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 2120 390 0 0 {name=l59 sig_type=std_logic lab=DET_RESET}
C {lab_pin.sym} 2120 450 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {estimated wire load} 2160 460 0 0 0.2 0.2 {}
T {REP channel} 300 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 640 0 0 {name=M_REP_INVERT_P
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
C {lab_pin.sym} 320 670 0 0 {name=l61 sig_type=std_logic lab=REP_SELECT_B}
C {lab_pin.sym} 280 640 0 0 {name=l62 sig_type=std_logic lab=SEL_REP}
C {lab_pin.sym} 320 610 0 0 {name=l63 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 320 640 0 0 {name=l64 sig_type=std_logic lab=VDDD}
T {VDDD inverter, low with VDDD absent} 340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 640 0 0 {name=M_REP_INVERT_N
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
C {lab_pin.sym} 580 610 0 0 {name=l65 sig_type=std_logic lab=REP_SELECT_B}
C {lab_pin.sym} 540 640 0 0 {name=l66 sig_type=std_logic lab=SEL_REP}
C {lab_pin.sym} 580 670 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 640 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {VDDD inverter} 600 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 640 0 0 {name=M_REP_PULL_SET
W=4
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
C {lab_pin.sym} 840 610 0 0 {name=l69 sig_type=std_logic lab=REP_SET}
C {lab_pin.sym} 800 640 0 0 {name=l70 sig_type=std_logic lab=SEL_REP}
C {lab_pin.sym} 840 670 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 640 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {outpulls the latch at 1.6 V gate drive} 860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 640 0 0 {name=M_REP_PULL_RESET
W=4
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
C {lab_pin.sym} 1100 610 0 0 {name=l73 sig_type=std_logic lab=REP_RESET}
C {lab_pin.sym} 1060 640 0 0 {name=l74 sig_type=std_logic lab=REP_SELECT_B}
C {lab_pin.sym} 1100 670 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 640 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {outpulls the latch at 1.6 V gate drive} 1120 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1340 640 0 0 {name=M_REP_LATCH_SET
W=0.42
L=1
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
C {lab_pin.sym} 1360 670 0 0 {name=l77 sig_type=std_logic lab=REP_SET}
C {lab_pin.sym} 1320 640 0 0 {name=l78 sig_type=std_logic lab=REP_RESET}
C {lab_pin.sym} 1360 610 0 0 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1360 640 0 0 {name=l80 sig_type=std_logic lab=VDDA}
T {weak latch device} 1380 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 640 0 0 {name=M_REP_LATCH_RESET
W=0.42
L=1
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
C {lab_pin.sym} 1620 670 0 0 {name=l81 sig_type=std_logic lab=REP_RESET}
C {lab_pin.sym} 1580 640 0 0 {name=l82 sig_type=std_logic lab=REP_SET}
C {lab_pin.sym} 1620 610 0 0 {name=l83 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 640 0 0 {name=l84 sig_type=std_logic lab=VDDA}
T {weak latch device} 1640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 640 0 0 {name=M_REP_DEFAULT_SUPPLY
W=0.42
L=2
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
C {lab_pin.sym} 1880 670 0 0 {name=l85 sig_type=std_logic lab=REP_STACK}
C {lab_pin.sym} 1840 640 0 0 {name=l86 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1880 610 0 0 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1880 640 0 0 {name=l88 sig_type=std_logic lab=VDDA}
T {conducts only when VDDD is absent} 1900 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 640 0 0 {name=M_REP_DEFAULT_SELECT
W=0.42
L=2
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
C {lab_pin.sym} 2140 670 0 0 {name=l89 sig_type=std_logic lab=REP_SET}
C {lab_pin.sym} 2100 640 0 0 {name=l90 sig_type=std_logic lab=SEL_REP}
C {lab_pin.sym} 2140 610 0 0 {name=l91 sig_type=std_logic lab=REP_STACK}
C {lab_pin.sym} 2140 640 0 0 {name=l92 sig_type=std_logic lab=VDDA}
T {stacked with the select to cut leakage when on} 2160 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 860 0 0 {name=M_REP_DRIVE_N_P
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
C {lab_pin.sym} 320 890 0 0 {name=l93 sig_type=std_logic lab=REP_GATE_N}
C {lab_pin.sym} 280 860 0 0 {name=l94 sig_type=std_logic lab=REP_SET}
C {lab_pin.sym} 320 830 0 0 {name=l95 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 860 0 0 {name=l96 sig_type=std_logic lab=VDDA}
T {drives the NMOS gate} 340 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 860 0 0 {name=M_REP_DRIVE_N_N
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
C {lab_pin.sym} 580 830 0 0 {name=l97 sig_type=std_logic lab=REP_GATE_N}
C {lab_pin.sym} 540 860 0 0 {name=l98 sig_type=std_logic lab=REP_SET}
C {lab_pin.sym} 580 890 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 860 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {drives the NMOS gate} 600 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 860 0 0 {name=M_REP_DRIVE_P_P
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
C {lab_pin.sym} 840 890 0 0 {name=l101 sig_type=std_logic lab=REP_GATE_P}
C {lab_pin.sym} 800 860 0 0 {name=l102 sig_type=std_logic lab=REP_GATE_N}
C {lab_pin.sym} 840 830 0 0 {name=l103 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 840 860 0 0 {name=l104 sig_type=std_logic lab=VDDA}
T {drives the PMOS gate} 860 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 860 0 0 {name=M_REP_DRIVE_P_N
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
C {lab_pin.sym} 1100 830 0 0 {name=l105 sig_type=std_logic lab=REP_GATE_P}
C {lab_pin.sym} 1060 860 0 0 {name=l106 sig_type=std_logic lab=REP_GATE_N}
C {lab_pin.sym} 1100 890 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 860 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {drives the PMOS gate} 1120 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 860 0 0 {name=M_REP_PASS_N
W=20
L=0.5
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
C {lab_pin.sym} 1360 830 0 0 {name=l109 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1320 860 0 0 {name=l110 sig_type=std_logic lab=REP_GATE_N}
C {lab_pin.sym} 1360 890 0 0 {name=l111 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 1360 860 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {passes nodes below 0.95 V} 1380 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 860 0 0 {name=M_REP_PASS_P
W=40
L=0.5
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
C {lab_pin.sym} 1620 890 0 0 {name=l113 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1580 860 0 0 {name=l114 sig_type=std_logic lab=REP_GATE_P}
C {lab_pin.sym} 1620 830 0 0 {name=l115 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 1620 860 0 0 {name=l116 sig_type=std_logic lab=VDDA}
T {passes nodes above 1.5 V} 1640 900 0 0 0.2 0.2 {}
C {capa.sym} 1860 860 0 0 {name=C_WIRE_REP_SET
m=1
value=3f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 1860 830 0 0 {name=l117 sig_type=std_logic lab=REP_SET}
C {lab_pin.sym} 1860 890 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {estimated wire load} 1900 900 0 0 0.2 0.2 {}
C {capa.sym} 2120 860 0 0 {name=C_WIRE_REP_RESET
m=1
value=3f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 2120 830 0 0 {name=l119 sig_type=std_logic lab=REP_RESET}
C {lab_pin.sym} 2120 890 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {estimated wire load} 2160 900 0 0 0.2 0.2 {}
T {VG1 channel} 300 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1080 0 0 {name=M_VG1_INVERT_P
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
C {lab_pin.sym} 320 1110 0 0 {name=l121 sig_type=std_logic lab=VG1_SELECT_B}
C {lab_pin.sym} 280 1080 0 0 {name=l122 sig_type=std_logic lab=SEL_VG1}
C {lab_pin.sym} 320 1050 0 0 {name=l123 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 320 1080 0 0 {name=l124 sig_type=std_logic lab=VDDD}
T {VDDD inverter, low with VDDD absent} 340 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1080 0 0 {name=M_VG1_INVERT_N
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
C {lab_pin.sym} 580 1050 0 0 {name=l125 sig_type=std_logic lab=VG1_SELECT_B}
C {lab_pin.sym} 540 1080 0 0 {name=l126 sig_type=std_logic lab=SEL_VG1}
C {lab_pin.sym} 580 1110 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1080 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {VDDD inverter} 600 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 1080 0 0 {name=M_VG1_PULL_SET
W=4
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
C {lab_pin.sym} 840 1050 0 0 {name=l129 sig_type=std_logic lab=VG1_SET}
C {lab_pin.sym} 800 1080 0 0 {name=l130 sig_type=std_logic lab=SEL_VG1}
C {lab_pin.sym} 840 1110 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1080 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {outpulls the latch at 1.6 V gate drive} 860 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1080 0 0 {name=M_VG1_PULL_RESET
W=4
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
C {lab_pin.sym} 1100 1050 0 0 {name=l133 sig_type=std_logic lab=VG1_RESET}
C {lab_pin.sym} 1060 1080 0 0 {name=l134 sig_type=std_logic lab=VG1_SELECT_B}
C {lab_pin.sym} 1100 1110 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1080 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {outpulls the latch at 1.6 V gate drive} 1120 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1340 1080 0 0 {name=M_VG1_LATCH_SET
W=0.42
L=1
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
C {lab_pin.sym} 1360 1110 0 0 {name=l137 sig_type=std_logic lab=VG1_SET}
C {lab_pin.sym} 1320 1080 0 0 {name=l138 sig_type=std_logic lab=VG1_RESET}
C {lab_pin.sym} 1360 1050 0 0 {name=l139 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1360 1080 0 0 {name=l140 sig_type=std_logic lab=VDDA}
T {weak latch device} 1380 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1080 0 0 {name=M_VG1_LATCH_RESET
W=0.42
L=1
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
C {lab_pin.sym} 1620 1110 0 0 {name=l141 sig_type=std_logic lab=VG1_RESET}
C {lab_pin.sym} 1580 1080 0 0 {name=l142 sig_type=std_logic lab=VG1_SET}
C {lab_pin.sym} 1620 1050 0 0 {name=l143 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 1080 0 0 {name=l144 sig_type=std_logic lab=VDDA}
T {weak latch device} 1640 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 1080 0 0 {name=M_VG1_DEFAULT_SUPPLY
W=0.42
L=2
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
C {lab_pin.sym} 1880 1110 0 0 {name=l145 sig_type=std_logic lab=VG1_STACK}
C {lab_pin.sym} 1840 1080 0 0 {name=l146 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1880 1050 0 0 {name=l147 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1880 1080 0 0 {name=l148 sig_type=std_logic lab=VDDA}
T {conducts only when VDDD is absent} 1900 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 1080 0 0 {name=M_VG1_DEFAULT_SELECT
W=0.42
L=2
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
C {lab_pin.sym} 2140 1110 0 0 {name=l149 sig_type=std_logic lab=VG1_SET}
C {lab_pin.sym} 2100 1080 0 0 {name=l150 sig_type=std_logic lab=SEL_VG1}
C {lab_pin.sym} 2140 1050 0 0 {name=l151 sig_type=std_logic lab=VG1_STACK}
C {lab_pin.sym} 2140 1080 0 0 {name=l152 sig_type=std_logic lab=VDDA}
T {stacked with the select to cut leakage when on} 2160 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1300 0 0 {name=M_VG1_DRIVE_N_P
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
C {lab_pin.sym} 320 1330 0 0 {name=l153 sig_type=std_logic lab=VG1_GATE_N}
C {lab_pin.sym} 280 1300 0 0 {name=l154 sig_type=std_logic lab=VG1_SET}
C {lab_pin.sym} 320 1270 0 0 {name=l155 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 1300 0 0 {name=l156 sig_type=std_logic lab=VDDA}
T {drives the NMOS gate} 340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1300 0 0 {name=M_VG1_DRIVE_N_N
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
C {lab_pin.sym} 580 1270 0 0 {name=l157 sig_type=std_logic lab=VG1_GATE_N}
C {lab_pin.sym} 540 1300 0 0 {name=l158 sig_type=std_logic lab=VG1_SET}
C {lab_pin.sym} 580 1330 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1300 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {drives the NMOS gate} 600 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 1300 0 0 {name=M_VG1_DRIVE_P_P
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
C {lab_pin.sym} 840 1330 0 0 {name=l161 sig_type=std_logic lab=VG1_GATE_P}
C {lab_pin.sym} 800 1300 0 0 {name=l162 sig_type=std_logic lab=VG1_GATE_N}
C {lab_pin.sym} 840 1270 0 0 {name=l163 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 840 1300 0 0 {name=l164 sig_type=std_logic lab=VDDA}
T {drives the PMOS gate} 860 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1300 0 0 {name=M_VG1_DRIVE_P_N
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
C {lab_pin.sym} 1100 1270 0 0 {name=l165 sig_type=std_logic lab=VG1_GATE_P}
C {lab_pin.sym} 1060 1300 0 0 {name=l166 sig_type=std_logic lab=VG1_GATE_N}
C {lab_pin.sym} 1100 1330 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1300 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {drives the PMOS gate} 1120 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 1300 0 0 {name=M_VG1_PASS_N
W=20
L=0.5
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
C {lab_pin.sym} 1360 1270 0 0 {name=l169 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 1320 1300 0 0 {name=l170 sig_type=std_logic lab=VG1_GATE_N}
C {lab_pin.sym} 1360 1330 0 0 {name=l171 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 1360 1300 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {passes nodes below 0.95 V} 1380 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1300 0 0 {name=M_VG1_PASS_P
W=40
L=0.5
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
C {lab_pin.sym} 1620 1330 0 0 {name=l173 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 1580 1300 0 0 {name=l174 sig_type=std_logic lab=VG1_GATE_P}
C {lab_pin.sym} 1620 1270 0 0 {name=l175 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 1620 1300 0 0 {name=l176 sig_type=std_logic lab=VDDA}
T {passes nodes above 1.5 V} 1640 1340 0 0 0.2 0.2 {}
C {capa.sym} 1860 1300 0 0 {name=C_WIRE_VG1_SET
m=1
value=3f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 1860 1270 0 0 {name=l177 sig_type=std_logic lab=VG1_SET}
C {lab_pin.sym} 1860 1330 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {estimated wire load} 1900 1340 0 0 0.2 0.2 {}
C {capa.sym} 2120 1300 0 0 {name=C_WIRE_VG1_RESET
m=1
value=3f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 2120 1270 0 0 {name=l179 sig_type=std_logic lab=VG1_RESET}
C {lab_pin.sym} 2120 1330 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {estimated wire load} 2160 1340 0 0 0.2 0.2 {}
T {VG2 channel} 300 1420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1520 0 0 {name=M_VG2_INVERT_P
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
C {lab_pin.sym} 320 1550 0 0 {name=l181 sig_type=std_logic lab=VG2_SELECT_B}
C {lab_pin.sym} 280 1520 0 0 {name=l182 sig_type=std_logic lab=SEL_VG2}
C {lab_pin.sym} 320 1490 0 0 {name=l183 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 320 1520 0 0 {name=l184 sig_type=std_logic lab=VDDD}
T {VDDD inverter, low with VDDD absent} 340 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1520 0 0 {name=M_VG2_INVERT_N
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
C {lab_pin.sym} 580 1490 0 0 {name=l185 sig_type=std_logic lab=VG2_SELECT_B}
C {lab_pin.sym} 540 1520 0 0 {name=l186 sig_type=std_logic lab=SEL_VG2}
C {lab_pin.sym} 580 1550 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1520 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {VDDD inverter} 600 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 1520 0 0 {name=M_VG2_PULL_SET
W=4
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
C {lab_pin.sym} 840 1490 0 0 {name=l189 sig_type=std_logic lab=VG2_SET}
C {lab_pin.sym} 800 1520 0 0 {name=l190 sig_type=std_logic lab=SEL_VG2}
C {lab_pin.sym} 840 1550 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1520 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {outpulls the latch at 1.6 V gate drive} 860 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1520 0 0 {name=M_VG2_PULL_RESET
W=4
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
C {lab_pin.sym} 1100 1490 0 0 {name=l193 sig_type=std_logic lab=VG2_RESET}
C {lab_pin.sym} 1060 1520 0 0 {name=l194 sig_type=std_logic lab=VG2_SELECT_B}
C {lab_pin.sym} 1100 1550 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1520 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {outpulls the latch at 1.6 V gate drive} 1120 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1340 1520 0 0 {name=M_VG2_LATCH_SET
W=0.42
L=1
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
C {lab_pin.sym} 1360 1550 0 0 {name=l197 sig_type=std_logic lab=VG2_SET}
C {lab_pin.sym} 1320 1520 0 0 {name=l198 sig_type=std_logic lab=VG2_RESET}
C {lab_pin.sym} 1360 1490 0 0 {name=l199 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1360 1520 0 0 {name=l200 sig_type=std_logic lab=VDDA}
T {weak latch device} 1380 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1520 0 0 {name=M_VG2_LATCH_RESET
W=0.42
L=1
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
C {lab_pin.sym} 1620 1550 0 0 {name=l201 sig_type=std_logic lab=VG2_RESET}
C {lab_pin.sym} 1580 1520 0 0 {name=l202 sig_type=std_logic lab=VG2_SET}
C {lab_pin.sym} 1620 1490 0 0 {name=l203 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 1520 0 0 {name=l204 sig_type=std_logic lab=VDDA}
T {weak latch device} 1640 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 1520 0 0 {name=M_VG2_DEFAULT_SUPPLY
W=0.42
L=2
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
C {lab_pin.sym} 1880 1550 0 0 {name=l205 sig_type=std_logic lab=VG2_STACK}
C {lab_pin.sym} 1840 1520 0 0 {name=l206 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1880 1490 0 0 {name=l207 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1880 1520 0 0 {name=l208 sig_type=std_logic lab=VDDA}
T {conducts only when VDDD is absent} 1900 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 1520 0 0 {name=M_VG2_DEFAULT_SELECT
W=0.42
L=2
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
C {lab_pin.sym} 2140 1550 0 0 {name=l209 sig_type=std_logic lab=VG2_SET}
C {lab_pin.sym} 2100 1520 0 0 {name=l210 sig_type=std_logic lab=SEL_VG2}
C {lab_pin.sym} 2140 1490 0 0 {name=l211 sig_type=std_logic lab=VG2_STACK}
C {lab_pin.sym} 2140 1520 0 0 {name=l212 sig_type=std_logic lab=VDDA}
T {stacked with the select to cut leakage when on} 2160 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1740 0 0 {name=M_VG2_DRIVE_N_P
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
C {lab_pin.sym} 320 1770 0 0 {name=l213 sig_type=std_logic lab=VG2_GATE_N}
C {lab_pin.sym} 280 1740 0 0 {name=l214 sig_type=std_logic lab=VG2_SET}
C {lab_pin.sym} 320 1710 0 0 {name=l215 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 1740 0 0 {name=l216 sig_type=std_logic lab=VDDA}
T {drives the NMOS gate} 340 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1740 0 0 {name=M_VG2_DRIVE_N_N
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
C {lab_pin.sym} 580 1710 0 0 {name=l217 sig_type=std_logic lab=VG2_GATE_N}
C {lab_pin.sym} 540 1740 0 0 {name=l218 sig_type=std_logic lab=VG2_SET}
C {lab_pin.sym} 580 1770 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1740 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {drives the NMOS gate} 600 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 1740 0 0 {name=M_VG2_DRIVE_P_P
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
C {lab_pin.sym} 840 1770 0 0 {name=l221 sig_type=std_logic lab=VG2_GATE_P}
C {lab_pin.sym} 800 1740 0 0 {name=l222 sig_type=std_logic lab=VG2_GATE_N}
C {lab_pin.sym} 840 1710 0 0 {name=l223 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 840 1740 0 0 {name=l224 sig_type=std_logic lab=VDDA}
T {drives the PMOS gate} 860 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1740 0 0 {name=M_VG2_DRIVE_P_N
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
C {lab_pin.sym} 1100 1710 0 0 {name=l225 sig_type=std_logic lab=VG2_GATE_P}
C {lab_pin.sym} 1060 1740 0 0 {name=l226 sig_type=std_logic lab=VG2_GATE_N}
C {lab_pin.sym} 1100 1770 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1740 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {drives the PMOS gate} 1120 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 1740 0 0 {name=M_VG2_PASS_N
W=20
L=0.5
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
C {lab_pin.sym} 1360 1710 0 0 {name=l229 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 1320 1740 0 0 {name=l230 sig_type=std_logic lab=VG2_GATE_N}
C {lab_pin.sym} 1360 1770 0 0 {name=l231 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 1360 1740 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {passes nodes below 0.95 V} 1380 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1740 0 0 {name=M_VG2_PASS_P
W=40
L=0.5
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
C {lab_pin.sym} 1620 1770 0 0 {name=l233 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 1580 1740 0 0 {name=l234 sig_type=std_logic lab=VG2_GATE_P}
C {lab_pin.sym} 1620 1710 0 0 {name=l235 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 1620 1740 0 0 {name=l236 sig_type=std_logic lab=VDDA}
T {passes nodes above 1.5 V} 1640 1780 0 0 0.2 0.2 {}
C {capa.sym} 1860 1740 0 0 {name=C_WIRE_VG2_SET
m=1
value=3f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 1860 1710 0 0 {name=l237 sig_type=std_logic lab=VG2_SET}
C {lab_pin.sym} 1860 1770 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {estimated wire load} 1900 1780 0 0 0.2 0.2 {}
C {capa.sym} 2120 1740 0 0 {name=C_WIRE_VG2_RESET
m=1
value=3f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 2120 1710 0 0 {name=l239 sig_type=std_logic lab=VG2_RESET}
C {lab_pin.sym} 2120 1770 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {estimated wire load} 2160 1780 0 0 0.2 0.2 {}
T {Discharge ATEST while every select is low} 300 1860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1960 0 0 {name=M_NOR_DET_P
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
C {lab_pin.sym} 320 1990 0 0 {name=l241 sig_type=std_logic lab=NOR_1}
C {lab_pin.sym} 280 1960 0 0 {name=l242 sig_type=std_logic lab=SEL_DET}
C {lab_pin.sym} 320 1930 0 0 {name=l243 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 320 1960 0 0 {name=l244 sig_type=std_logic lab=VDDD}
T {series stack of the select NOR} 340 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1960 0 0 {name=M_NOR_DET_N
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
C {lab_pin.sym} 580 1930 0 0 {name=l245 sig_type=std_logic lab=DISCHARGE}
C {lab_pin.sym} 540 1960 0 0 {name=l246 sig_type=std_logic lab=SEL_DET}
C {lab_pin.sym} 580 1990 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1960 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {parallel pull-down of the NOR} 600 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 1960 0 0 {name=M_NOR_REP_P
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
C {lab_pin.sym} 840 1990 0 0 {name=l249 sig_type=std_logic lab=NOR_2}
C {lab_pin.sym} 800 1960 0 0 {name=l250 sig_type=std_logic lab=SEL_REP}
C {lab_pin.sym} 840 1930 0 0 {name=l251 sig_type=std_logic lab=NOR_1}
C {lab_pin.sym} 840 1960 0 0 {name=l252 sig_type=std_logic lab=VDDD}
T {series stack of the select NOR} 860 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1960 0 0 {name=M_NOR_REP_N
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
C {lab_pin.sym} 1100 1930 0 0 {name=l253 sig_type=std_logic lab=DISCHARGE}
C {lab_pin.sym} 1060 1960 0 0 {name=l254 sig_type=std_logic lab=SEL_REP}
C {lab_pin.sym} 1100 1990 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1960 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {parallel pull-down of the NOR} 1120 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1340 1960 0 0 {name=M_NOR_VG1_P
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
C {lab_pin.sym} 1360 1990 0 0 {name=l257 sig_type=std_logic lab=NOR_3}
C {lab_pin.sym} 1320 1960 0 0 {name=l258 sig_type=std_logic lab=SEL_VG1}
C {lab_pin.sym} 1360 1930 0 0 {name=l259 sig_type=std_logic lab=NOR_2}
C {lab_pin.sym} 1360 1960 0 0 {name=l260 sig_type=std_logic lab=VDDD}
T {series stack of the select NOR} 1380 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1960 0 0 {name=M_NOR_VG1_N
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
C {lab_pin.sym} 1620 1930 0 0 {name=l261 sig_type=std_logic lab=DISCHARGE}
C {lab_pin.sym} 1580 1960 0 0 {name=l262 sig_type=std_logic lab=SEL_VG1}
C {lab_pin.sym} 1620 1990 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1960 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {parallel pull-down of the NOR} 1640 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 1960 0 0 {name=M_NOR_VG2_P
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
C {lab_pin.sym} 1880 1990 0 0 {name=l265 sig_type=std_logic lab=DISCHARGE}
C {lab_pin.sym} 1840 1960 0 0 {name=l266 sig_type=std_logic lab=SEL_VG2}
C {lab_pin.sym} 1880 1930 0 0 {name=l267 sig_type=std_logic lab=NOR_3}
C {lab_pin.sym} 1880 1960 0 0 {name=l268 sig_type=std_logic lab=VDDD}
T {series stack of the select NOR} 1900 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 1960 0 0 {name=M_NOR_VG2_N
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
C {lab_pin.sym} 2140 1930 0 0 {name=l269 sig_type=std_logic lab=DISCHARGE}
C {lab_pin.sym} 2100 1960 0 0 {name=l270 sig_type=std_logic lab=SEL_VG2}
C {lab_pin.sym} 2140 1990 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 1960 0 0 {name=l272 sig_type=std_logic lab=VSS}
T {parallel pull-down of the NOR} 2160 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2180 0 0 {name=M_DISCHARGE
W=10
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
C {lab_pin.sym} 320 2150 0 0 {name=l273 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 280 2180 0 0 {name=l274 sig_type=std_logic lab=DISCHARGE}
C {lab_pin.sym} 320 2210 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2180 0 0 {name=l276 sig_type=std_logic lab=VSS}
T {empties the 10 pF pad load in about 50 ns} 340 2220 0 0 0.2 0.2 {}
C {capa.sym} 560 2180 0 0 {name=C_WIRE_DISCHARGE
m=1
value=3f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 560 2150 0 0 {name=l277 sig_type=std_logic lab=DISCHARGE}
C {lab_pin.sym} 560 2210 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {estimated wire load} 600 2220 0 0 0.2 0.2 {}
C {capa.sym} 820 2180 0 0 {name=C_WIRE_ATEST
m=1
value=50f
footprint=1206
device="ceramic capacitor"
comment="estimated wire load"}
C {lab_pin.sym} 820 2150 0 0 {name=l279 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 820 2210 0 0 {name=l280 sig_type=std_logic lab=VSS}
T {estimated wire load} 860 2220 0 0 0.2 0.2 {}
