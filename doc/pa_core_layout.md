# pa_core layout

![pa_core layout](pa_core_layout.png)

The power core is drawn by one Magic script with the kit's own device generators and straight wires. M1's 110 fingers share one diffusion row with the replica finger M1R near the middle, a held-off finger (M1R_DUMMY) on M1R's drain side and two shorted dummies at each end. M2's 200 fingers stand in four rows of 50 inside their own p-well ring, in a deep n-well no larger than that ring, with R_SB beside the well. The drain snubber sits right of the well beside M2's drain half, with R_SNUB above R_SB and C_SNUB to its right. R_G and C_VG1 sit under M1R, and R_DAMP sits on M2's gate bus with C_VG2 to its left. The RF nets run on metal3 planes stacked in the order of the circuit. VSS_PA lies below M1's centre line and rises beside the well to C_SNUB, X runs from M1 up to M2's centre line, and OUT lies above it.

The two grounds are kept apart on chip. VSS_PA carries M1's sources, the replica, the guard ring, C_VG1 and the snubber, and it is the only net that taps the substrate, so the bodies of R_G, R_SB and R_SNUB are on VSS_PA too. VSS takes only the bottom plates of C_VG2, on a metal3 plane of their own, because a second ground that tapped the substrate would be shorted to VSS_PA in extraction.

R_SNUB is 2 um wide, which is none of the kit's standard res_high_po widths. The script draws it with the 2.85 um generator and that generator's width bounds set to 2 um, since the kit draws every width alike, and both DRC decks accept it.

You build the layout with `make layout`, which writes build/gds/pa_core.gds, and you check it with `signoff run signoff/pa_core.toml`. Every size is a number at the top of layout/pa_core.tcl, so you change a finger count, a capacitor's unit count or a resistor's width and length there and rebuild. M1's finger count must be even, and each capacitor bank and M2's rows must hold a whole number of units.

## Ports

| Port | Metal | Net |
|---|---|---|
| IN | metal1 | M1's gate straps, at the row's left end |
| OUT | metal3 | M2's drains, at the top edge |
| VG1 | metal5 | M1R's diode node, the C_VG1 top plates and R_G |
| VG2 | metal1 | M2's gate bus at R_DAMP |
| VDD_PA | metal1 | the deep n-well's tap ring |
| VSS | metal3 | C_VG2's bottom plates, at the bank's lower right corner |
| VSS_PA | metal3 | M1's sources, the guard ring, C_VG1's and C_SNUB's bottom plates |

## Extraction

Magic extracts the isolated p-well against the deep n-well as a plain area capacitance of 120 aF/um2 and draws no diode. The kit's p-well to deep n-well junction gives more than twice that at the working reverse bias of about 1.65 V. `make extraction` therefore takes Magic's netlist and replaces its well capacitance with the junction's, computed from the drawn well. The schematic keeps D_WELL for schematic runs, marked to stay out of LVS.

Magic keeps every finger of M1 and M2 as its own transistor. The same step then merges the parallel fingers of each transistor into one instance named after the schematic's device, with the schematic's total W and nf and with ad, as, pd and ps evaluated from the schematic's own expressions. It drops the four shorted end dummies of M1's row and keeps every wiring capacitance and node that Magic extracted. The step stops with an error unless the fingers of each multi-finger device in the schematic add up to exactly its W and nf. The configuration simulates the merged netlist, which signoff accepts as the extracted view (it matches the schematic and holds all of Magic's wiring capacitance).

| Figure | Value |
|---|---|
| Cell outline | 199.0 by 75.7 um (15059 um2) |
| Isolated p-well | 1005 um2, 131 um of edge |
| Well capacitance, Magic | 127 fF |
| Well capacitance, junction at 1.65 V reverse | 280 fF |
| Wiring capacitance, simulated netlist | 1927 fF |
| Devices, Magic's netlist | 330 (116 nfet_01v8, 200 nfet_g5v0d10v5, 10 MIM units, 4 resistors) |
| Devices, merged netlist | 18 (M1, M2, M1R, M1R_DUMMY, 10 MIM units, 4 resistors) |
| Extracted nodes | 11 |

The merge makes the extracted core about as fast to simulate as the schematic. A 20 ns transient of the DC bench's circuit at tt, driven at 2.44 GHz with 0.3 V through 50 ohm and 10 pF, took these times with 1 ps steps on one thread.

| Netlist | Analysis time (s) | Output swing (V peak to peak) |
|---|---|---|
| Schematic | 0.55 | 1.955 |
| Magic's, one device per finger | 54.5 | 2.005 |
| Merged | 0.90 | 1.995 |

The merged instances follow the schematic, and you should know where that differs from the fingers as drawn. The kit's continuous models scale their corner shift of threshold with the instance's whole width and give each instance one fixed body resistance network. At tt the merged netlist gives the same operating point as Magic's and an output swing 0.5 % lower. At the process corners its I_Q lies about 3.5 % nearer to tt than with one device per finger.

| Corner | I_Q, one device per finger (mA) | I_Q, merged (mA) | I_Q, schematic (mA) |
|---|---|---|---|
| tt | 16.09 | 16.09 | 16.06 |
| ss_hot | 15.40 | 15.89 | 15.87 |
| ss_cold | 15.00 | 15.57 | 15.56 |
| ff_cold | 17.19 | 16.52 | 16.48 |
| ff_hot | 17.35 | 16.76 | 16.72 |

## Results

The layout passes KLayout's and Magic's DRC with no error, and LVS matches 11 devices and 7 ports. The DC bench feeds the replica with 150 uA and holds VG2 at 0.8 of VDD_PA, on the merged extracted netlist. The core_quiescent row holds the core's power to the specification's 55 mW at every corner.

| Corner | Core power (mW) | I_Q (mA) | V_X (V) | VG1 (V) |
|---|---|---|---|---|
| tt | 40.2 | 16.09 | 0.917 | 0.991 |
| ss_hot | 37.7 | 15.89 | 0.783 | 1.034 |
| ss_cold | 37.0 | 15.57 | 0.747 | 1.042 |
| ff_cold | 43.4 | 16.52 | 1.050 | 0.949 |
| ff_hot | 44.0 | 16.76 | 1.090 | 0.943 |

The planted fault in tests/faults erases the deep n-well, so M2's body and R_SB join VSS_PA through the substrate, and LVS catches it.
