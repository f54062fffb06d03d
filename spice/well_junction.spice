* P-well to deep n-well junction

* Model the isolated p-well of M2 against its deep n-well.
* The kit's sky130_fd_pr__model__parasitic__diode_pw2dn gives its series resistance
* without area scaling (about 4e-13 ohm for 2500 um2), and ngspice then solves a false
* shunt of about 4 kohm on the anode, which pulls M2's body 0.4 V low. This card keeps
* the kit's junction figures and leaves the series resistance out.
.subckt well_junction A C area=1 perim=1
d1 A C pw_dnw area={area} pj={perim}
.model pw_dnw d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
.ends well_junction
