* Output match

* Present about 100 ohm to the drain from the 50 ohm load at 2.44 GHz.
.subckt match_out DRAIN RFOUT VDD_PA VSS

* Feed the drain through the shunt coil
* The coil also resonates about 0.44 pF of drain capacitance.
XLS DRAIN VDD_PA coil inductance=3.87n

* Block DC with the series arm
XCS DRAIN RFOUT sky130_fd_pr__cap_mim_m3_1 W=23.48 L=23.48 MF=1 m=1

* Bypass the supply end
XCB VDD_PA VSS sky130_fd_pr__cap_mim_m3_1 W=70.71 L=70.71 MF=1 m=1
.ends match_out
