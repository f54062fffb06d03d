v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode power core with body tied} -400 -560 0 0 0.50 0.50 {}
C {ipin.sym} -380 -460 0 0 {name=p1 lab=IN}
C {opin.sym} -380 -420 0 0 {name=p2 lab=OUT}
C {ipin.sym} -380 -380 0 0 {name=p3 lab=VG2}
C {iopin.sym} -380 -340 0 0 {name=p4 lab=VDD_PA}
C {iopin.sym} -380 -300 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=220
L=0.15
nf=110
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {M1 110 fingers of 2 um carry the 30 mA peak} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=M2
W=1000
L=0.5
nf=200
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 20 -270 0 0 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 -300 0 0 {name=l8 sig_type=std_logic lab=X}
T {M2 1000 um keeps about 0.35 V overdrive at 30 mA} 60 -260 0 0 0.25 0.25 {}
C {well_junction.sym} 500 -300 0 0 {name=DW
area=2500
perim=200
spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l9 sig_type=std_logic lab=VDD_PA}
C {lab_pin.sym} 500 -270 0 0 {name=l10 sig_type=std_logic lab=X}
T {DW isolated p-well of 50 x 50 um in deep n-well} 540 -260 0 0 0.25 0.25 {}
C {capa.sym} 300 100 0 0 {name=CX
m=1
value=20f
comment="estimated wire load"}
C {lab_pin.sym} 300 70 0 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 300 130 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {capa.sym} 460 100 0 0 {name=CO
m=1
value=30f
comment="estimated wire load"}
C {lab_pin.sym} 460 70 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 460 130 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {capa.sym} 620 100 0 0 {name=CI
m=1
value=20f
comment="estimated wire load"}
C {lab_pin.sym} 620 70 0 0 {name=l15 sig_type=std_logic lab=IN}
C {lab_pin.sym} 620 130 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {Estimated wire loads} 300 170 0 0 0.25 0.25 {}
