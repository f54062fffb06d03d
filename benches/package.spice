* Package of the bench

* Feed the macro from ideal board supplies through its bond wires.
* VDD_PA comes through 1 nH and 0.1 ohm, and each ground pin returns through
* 0.2 nH to the board ground, node 0. The S-parameter bench shrinks them to
* compare with an ideal supply.
.subckt package BOARD_PA VDD_PA VSS VSS_PA supply_inductance=1n supply_resistance=0.1
+ ground_inductance=0.2n
l_supply BOARD_PA supply_wire {supply_inductance}
r_supply supply_wire VDD_PA {supply_resistance}
l_ground VSS 0 {ground_inductance}
l_ground_pa VSS_PA 0 {ground_inductance}
.ends package
