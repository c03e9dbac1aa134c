# The OTA loads' leakage crossed to one input pin

In power-down the loads of ota1 and ota2, lvt PMOS devices of 144 and 24 um per side at L = 2 um, are off with their gates at VDDA, but at ff and 125 C they still leak about 1.7 nA per um of width. With the input at +0.75 FS the shorted integrators' higher side rests near inp, 0.25 V below VDDA, where the NMOS power-down and reset shorts hardly conduct. The leakage there lifted y1n to 1.88 V and integrator2's sumn to 1.88 V, above inp, and crossed to the lower side through every off switch between the two (ota1's sense switches alone passed 0.15 uA). The lower side rests about 0.05 V above inn, so all of it left through inn.

With the resonator and the input tap load already opened, the powerdown bench at ff_hot read 0.0003 uA through inp and 0.565 uA through inn, against the design target of 0.5 uA per pin. In a hand-made deck of the same bench on the schematic, inn read 0.166 uA with ota1's loads narrowed to 0.42 um and 0.432 uA with ota2's. Lengthening the sense switches' PMOS to 0.5 um took inn only to 0.528 uA, because the higher side then rose further, to 1.93 V.

Each integrator now has a PMOS (W = 0.42 um, L = 1 um) beside each power-down short, gated by its own inverted pd. It holds the higher side at its input, so the leakage into that side leaves through inp, and only the lower side's own leakage leaves through inn. While converting, its gate is at VDDA and its terminals at least 0.4 V lower, so it adds no leak beside the net conductance.

| Powerdown, integrator1 extracted | inp before (uA) | inn before (uA) | inp after (uA) | inn after (uA) |
|---|---|---|---|---|
| tt | 0.0007 | 0.0002 | 0.0007 | 0.0002 |
| ss_cold | 0.0004 | 0.00002 | 0.0004 | 0.00002 |
| ff_hot | 0.0003 | 0.565 | 0.187 | 0.397 |
| ff_hot_split_low_logic | 0.0003 | 0.565 | 0.187 | 0.397 |
| ff_hot_split_high_logic | 0.0065 | 0.546 | 0.136 | 0.419 |

In the hand-made deck the PMOS in integrator1 alone gave 0.153 and 0.429 uA, and in integrator2 alone it changed nothing, so both integrators carry it for margin. The 0.4 uA left on inn is the loads' leakage into the lower side itself, which only a change to the OTA loads would remove.
