* Input match

* Match the 50 ohm source to the gate of M1 at 2.44 GHz.
.subckt match_in RFIN GATE VSS

* Block DC with the series arm
XCS RFIN GATE sky130_fd_pr__cap_mim_m3_1 W=19.56 L=19.56 MF=1 m=1

* Resonate the gate with the shunt coil
XLS GATE GROUND_RETURN coil inductance=5.05n

* Ground the coil for RF only
* The coil must not pull the gate to VSS, because the gate sits at VG1.
XCB GROUND_RETURN VSS sky130_fd_pr__cap_mim_m3_1 W=70.71 L=70.71 MF=1 m=1

* Load the port below the band
* 2 kohm costs 0.1 dB at 2.44 GHz and keeps the reflection below 0.95 near 0.1 GHz.
XRL RFIN VSS VSS sky130_fd_pr__res_high_po W=0.69 L=4.3 mult=1 m=1
.ends match_in
