# The vcm hold drew the divider's leakage

In power-down both ends of the vcm divider switch off, and a long NMOS switch (Xhold_vcm) holds vcm at vssa. The whole supply then stood across the divider's top switch, a PMOS of 16/0.15 um, and its off-current ran through the two upper 37.5 kOhm segments into the hold. At ff_hot divider_upper rested at 0.21 V and vcm at 0.085 V, and the bias block drew 1.94 uA of the 4.03 uA that the powerdown bench read from VDDA. With the hold removed the block drew 0.149 uA, because the divider then floats where the leakages of its two switches balance.

The top switch is now 27/0.25 um. At ff and 125 C with 1.98 V across it, a PMOS of 0.25 um leaks 0.3 nA, against 2.5 uA for the old switch (hand run of the switch alone). The wider device keeps its on-resistance equal to the bottom switch's, so vcm still sits within 0.04% of vdda/2.

| Figure | Before | After |
|---|---|---|
| bias block in power-down, ff_hot (uA) | 1.94 | 0.012 |
| vcm at tt, ss_cold, ff_hot (V) | 0.89993, 0.80968, 0.99023 | 0.90000, 0.80974, 0.99029 |
| reference settling after pd release at tt, ss_cold, ff_hot (us) | 0.422, 0.748, 0.116 | 0.420, 0.748, 0.116 |

The figures come from the bias bench on the schematic (idd_pd_ua, vcm_v and settle_us).

A hold that pulls vcm to VDDA was tried first, because the top switch then has no voltage across it. In power-down vcm then turns on each gmc unit's common-mode pair, which joins the load gate to the unbiased tail. At tt the load gates sank to 1.29 V, and the gmc loads fed 0.09 uA into the summing nodes and out through the input pins (powerdown at tt, integrator1 extracted), so the hold stays at vssa.
