* Package of the bench

* Feed the macro from ideal board supplies through its bond wires.
* VDD_PA comes through 1 nH and 0.1 ohm, and each ground pin returns through
* 0.2 nH to the board ground, node 0.
.subckt package BOARD_PA VDD_PA VSS VSS_PA
l_supply BOARD_PA supply_wire 1n
r_supply supply_wire VDD_PA 0.1
l_ground VSS 0 0.2n
l_ground_pa VSS_PA 0 0.2n
.ends package
