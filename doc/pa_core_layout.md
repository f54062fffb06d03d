# pa_core layout

![pa_core layout](pa_core_layout.png)

The power core is drawn by one Magic script with the kit's own device generators and straight wires. M1's 110 fingers share one diffusion row with the replica finger M1R near the middle, a held-off finger (M1R_DUMMY) on M1R's drain side and two shorted dummies at each end. M2's 200 fingers stand in four rows of 50 inside their own p-well ring, in a deep n-well no larger than that ring, with R_SB beside the well. R_G and C_VG1 sit under M1R, and R_DAMP sits on M2's gate bus with C_VG2 to its left. The RF nets run on metal3 planes stacked in the order of the circuit: VSS below M1's centre line, X from M1 up to M2's centre line, and OUT above it.

You build the layout with `make layout`, which writes build/gds/pa_core.gds, and you check it with `signoff run signoff/pa_core.toml`. Every size is a number at the top of layout/pa_core.tcl, so you change a finger count, a capacitor's unit count or a resistor's width and length there and rebuild. M1's finger count must be even, and each capacitor bank and M2's rows must hold a whole number of units.

## Ports

| Port | Metal | Net |
|---|---|---|
| IN | metal1 | M1's gate straps, at the row's left end |
| OUT | metal3 | M2's drains, at the top edge |
| VG1 | metal5 | M1R's diode node, the C_VG1 top plates and R_G |
| VG2 | metal1 | M2's gate bus at R_DAMP |
| VDD_PA | metal1 | the deep n-well's tap ring |
| VSS | metal3 | M1's sources, the guard ring and the capacitors' bottom plates |

## Extraction

Magic extracts the isolated p-well against the deep n-well as a plain area capacitance of 120 aF/um2 and draws no diode. The kit's p-well to deep n-well junction gives more than twice that at the working reverse bias of about 1.65 V. `make extraction` therefore takes Magic's netlist and replaces its well capacitance with the junction's, computed from the drawn well, and the configuration simulates that netlist. The schematic keeps D_WELL for schematic runs, marked to stay out of LVS.

| Figure | Value |
|---|---|
| Cell outline | 199.0 by 76.3 um |
| Isolated p-well | 1005 um2, 131 um of edge |
| Well capacitance, Magic | 121 fF |
| Well capacitance, junction at 1.65 V reverse | 280 fF |
| Extracted devices | 328 (116 nfet_01v8, 200 nfet_g5v0d10v5, 9 MIM units, 3 resistors) |
| Extracted nodes | 9 |

Every finger is its own device in the extracted netlist, so a 20 ns transient of the core alone at tt takes about 38 s against 1.7 s for the schematic.

## Results

The DC bench feeds the replica with 94 uA and holds VG2 at 0.744 of VDD_PA, on the extracted netlist.

| Corner | Core power (mW) | I_Q (mA) | V_X (V) | VG1 (V) |
|---|---|---|---|---|
| tt | 25.1 | 10.06 | 0.853 | 0.918 |
| ss_hot | 22.9 | 9.63 | 0.742 | 0.949 |
| ss_cold | 21.8 | 9.19 | 0.686 | 0.971 |
| ff_cold | 28.3 | 10.79 | 0.968 | 0.886 |
| ff_hot | 29.0 | 11.06 | 1.025 | 0.870 |

The planted fault in tests/faults erases the deep n-well, so M2's body and R_SB join VSS through the substrate, and LVS catches it.
