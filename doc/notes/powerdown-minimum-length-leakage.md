# Minimum-length PMOS devices leaked in power-down

The power-down current is the IP's whole supply current, VDDA and its own vddd pin together. The powerdown bench fed vddd from the logic's source and judged VDDA alone, so it missed 0.97 uA on the vddd pin at ff_hot. Counted together, the two read 5.00 uA against the specification's 5 uA.

An off PMOS of 0.15 um leaks about 0.17 to 0.21 uA per um of width at ff and 125 C, and at 0.18 um about a tenth of that. Every static inverter whose PMOS is off in power-down therefore cost 0.14 to 0.21 uA at ff_hot:

| Inverter | Supply | Each at 0.15 um (uA) | Each at 0.18 um (uA) |
|---|---|---|---|
| input inverter of the pd, rst and gcen level shifters | vddd | 0.21 | 0.012 |
| bias power-down inverter | VDDA | 0.14 | 0.011 |
| ota1 and ota2 power-down inverters | VDDA | 0.14 | 0.011 |
| enable inverter of each of the four gmc units (gcen high) | VDDA | 0.14 | 0.011 |

The per-device figures come from the operating point of a hand-made deck of the powerdown bench at ff_hot on the schematic, with every instance of tonebit on its own supply branch. These inverters are now 0.18 um long, as the level shifter's VDDA side already was, and in integrator1 the drawn ota1 and gmc inverters follow. Their edges only set when a block powers down or up, so the weaker drive costs nothing.

The powerdown bench now feeds the logic and the pin drivers from a source of their own, and idd_ua is VDDA and the IP's vddd pin together. With this fix and those in the vcm divider, the resonator and the power-down shorts, it reads (integrator1 extracted):

| Corner | VDDA before (uA) | vddd before (uA) | VDDA after (uA) | vddd after (uA) | Sum after (uA) |
|---|---|---|---|---|---|
| tt | 0.0049 | 0.0027 | 0.0016 | 0.0018 | 0.0034 |
| ss_cold | 0.00036 | 0.011 | 0.00037 | 0.011 | 0.011 |
| ff_hot | 4.03 | 0.97 | 1.29 | 0.39 | 1.68 |
| ff_hot_split_low_logic | 4.03 | 0.52 | 1.30 | 0.22 | 1.52 |
| ff_hot_split_high_logic | 2.51 | 0.97 | 0.98 | 0.39 | 1.37 |

Of the 0.39 uA left on vddd at ff_hot, 0.35 uA is the clock-stop gates in tonebit, whose PMOS are still 0.15 um long. On VDDA the output buffer's second inverter and the matching inverter on qb, both at 0.15 um, still leak 0.32 and 0.14 uA, and the OTA loads about 0.5 uA (see the note on the OTA loads' leakage).
