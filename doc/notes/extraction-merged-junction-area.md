# Merged extraction lines multiplied the junction area

The extracted integrator1 was written by Magic's `ext2spice merge conservative`, which puts the parallel fingers of a device on one line with M. Magic books a net's whole diffusion area on one of the fingers that touch it, and the merged line carries that finger's area, which ngspice then multiplies by M. ota1's outn got 252 um2 of MOSFET junction area against 56 um2 on outp, and ota1's tail 1,199 um2, where the drawn fingers hold 42, 42 and 174 um2. A line with M also draws one finger's mismatch for all of its copies, about twice the offset of the drawn device. On top of that, Magic's extraction of the bare capacitor cell couples each C1 half's own plates by 78 fF (45 fF on each of ota1's sense bypass capacitors), which the kit's cap_mim_m3_1 model already holds as its area capacitance (2 fF/um2 on the drawn plate).

Magic now writes the cell hierarchically, one subcircuit per placed device generator with every finger on its own line, and tonebit.extraction flattens it. The parallel fingers of multi-finger generators become one line with nf, their summed width and their summed drain and source areas, booked on the nets they touch, which is how the schematic writes ota1's pairs, loads and tails. Single-finger generators (the bias diodes, the gmc devices and the dummies) stay one line each, as the schematic repeats them, so that they keep their own model bin and mismatch draw. The capacitor between a MIM device's two plates inside its own cell is dropped, and every other capacitance is kept and summed per pair of nets.

| Net | merge conservative (um2) | nf lines (um2) | schematic estimate (um2) |
|---|---|---|---|
| outp | 55.9 | 42.0 | 31.6 |
| outn | 252.1 | 42.0 | 31.6 |
| xota_tail | 1,199 | 174 | 169 |
| sump | 2.48 | 2.07 | |
| sumn | 2.39 | 2.07 | |

The figures are from `python3 -m tonebit.extraction areas` on the two netlists of one build. On the layout of that time (C1 as one plate a side, a tap load of 22 units, no power-down switches on the tap load) the nf lines held 122 devices instead of 110 merged and 464 fingers, so the simulation cost stayed near that of the merged netlist. The build of today's layout prints 493 fingers written as 151 devices.

int1_gain at tt over 30 mismatch samples gives an input-referred offset spread (sigma) of 3.33 mV with the merged lines, 4.19 mV with the nf lines and 3.68 mV on the schematic (signoff sim, one run each). The offset is dominated by the gmc pairs and the resistor ratio, which are single devices in every netlist, and 30 samples fix a sigma only to about 13%, so the three spreads do not differ beyond their sampling error. Each netlist assigns the seeded draws to its devices in its own order, so the samples cannot be compared one by one.
