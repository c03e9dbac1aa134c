# Bias start-up stalled on the PMOS threshold at ss_cold

The second start-up pulled its control node up through a PMOS whose source sat on the mirror gate (pgate) and whose gate sat on the reference gate (ngate). The start-up device then fed current from pgate into ngate.

On the same hand-run 100 us ramp at ss, -40 C and 1.62 V, the circuit stalled with ngate at 0.30 V, pgate at 1.05 V and the control node at 0.33 V. The voltage across the resistor was 57 uV, so the reference current was near 2 nA. pfet_01v8 has a threshold near 1.1 V at ss and -40 C, so a PMOS driven by pgate minus ngate cannot turn on with 1.62 V of supply. The start-up current also lowered pgate, which starved its own drive.

The sense device is now an NMOS (sense_n) from the sense node to ngate with its gate on pgate, and the start-up device is a PMOS (start) from vdda into ngate with its gate on the sense node. At zero current pgate is near vdda, so sense_n pulls the sense node down and start feeds ngate directly from the supply. Once the reference runs, pgate lies below ngate plus a threshold at every corner, so the sense node rests at vdda through sense_p. The startup bench now gives 2.40 uA at tt, 1.69 uA at ss_cold and 3.43 uA at ff_hot (schematic). The start-up path then carries 0.26 nA at ff_hot and well under 1 pA at tt and ss_cold (hand probe of the bias bench, schematic).
