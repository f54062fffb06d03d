* Output match

* Present about 100 ohm to the drain from the 50 ohm load at 2.44 GHz.
* The supply bypass returns to VSS. Returned to VSS_PA, the output current would
* share M1's source bond wire and feed back into the input.
.subckt match_out DRAIN RFOUT VDD_PA VSS

* Feed the drain through the shunt coil
* The coil also resonates about 0.44 pF of drain capacitance.
XLS DRAIN VDD_PA coil inductance=3.87n

* Block DC with the series arm
XCS DRAIN RFOUT sky130_fd_pr__cap_mim_m3_1 W=23.48 L=23.48 MF=1 m=1

* Bypass the supply end
XCB VDD_PA VSS sky130_fd_pr__cap_mim_m3_1 W=70.71 L=70.71 MF=1 m=1

* Damp the bond wire against the bypass
* About 10 ohm is the wire's characteristic impedance with the bypass, so the
* 1.6 GHz resonance of 1 nH and 10 pF cannot ring.
XRD VDD_PA DAMPED sky130_fd_pr__res_generic_po W=5 L=1 m=1
XCD DAMPED VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=6 m=6

* Load the port below the band
* 2 kohm costs 0.1 dB at 2.44 GHz and keeps the reflection below 0.95 near 0.1 GHz.
XRL RFOUT VSS VSS sky130_fd_pr__res_high_po W=0.69 L=4.3 mult=1 m=1
.ends match_out
