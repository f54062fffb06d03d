* Cascode core whose p-well node is named well, so the body tie has no body node
.subckt other A B
R1 A B 1k
.ends other

.subckt pa_core IN OUT VG1 VG2 VDD_PA VSS VSS_PA
XM1 x gate VSS_PA VSS_PA sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.295 ps=2.33 w=2 l=0.15 nf=1
+ mult=110 m=110
XM2 OUT VG2 x well sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.732 ps=5.34 w=5 l=0.5 nf=1
+ mult=200 m=200
X46 IN gate sky130_fd_pr__res_generic_po w=4 l=1.65
X105 x well VSS_PA sky130_fd_pr__res_high_po_0p69 l=7.4
X277 gate VG1 VSS_PA sky130_fd_pr__res_high_po_2p85 l=0.8
Cw6 OUT well 1.528e-14
Cw37 well x 2.06008e-14
.ends pa_core
