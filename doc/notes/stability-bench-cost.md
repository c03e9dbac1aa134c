# The stability bench spent its time finding operating points

The stability bench measures each loop at the balance point, where the first integrator's outputs are equal for some input vin and then the second integrator's outputs are equal for some feedback vdac, with vin held at its balance. It found vin with a DC sweep of 501 points from -50 to +50 mV and vdac with one of 801 points from -200 to +200 mV, took each balance from the crossing between two points, and then ran 12 AC analyses, a voltage and a current injection for each of the six loops.

## Cause

No point of either sweep converged from the point before it. ngspice fell back to dynamic gmin stepping at every point, and often to true gmin stepping and source stepping as well, so each point cost 300 to 800 Newton iterations. Each `ac` command also solves its own operating point from scratch, and each of these fell back to gmin stepping too. In the slowest run (ff_cold_rchigh_1v98 of the crossings configuration, CI run of 897e7b0) this added up to 1,093,658 iterations and 680.5 s of analysis time, of which the AC analyses themselves took 4.5 s. KLU alone does not help much. The old deck at tt with `.options klu` needed 269,015 iterations and 144.3 s, against 270,073 and 194.1 s with the sparse solver (hand runs on the schematic blocks with integrator1 extracted).

## Fix

The bench now runs two decks, both with KLU.

The balance deck finds each balance with operating points alone. Each search keeps the same span as the old sweep and checks that the outputs cross there. It bisects while the outputs are limited and takes secant steps once the last two points lie within 50 mV of balance. A search ends when the outputs are within 0.1 nV of each other, or when the bracket is narrower than 1 pV. At nominal values the first midpoint, 0 V, is already balanced, so each balance costs three operating points. The deck then prints every node voltage of the balanced point.

The loop deck sets vin and vdac to the balanced values and starts every operating point from a `.nodeset` of each node, so each of its 13 operating points converges in 7 iterations. Nodes held by the deck's own sources (vdda, pd, rst, gcen, vin, vdac and mid) take no nodeset. With KLU, ngspice stops with "doAnalyses: out of memory" at a nodeset on vin or vdac, the two nodes that only sources touch, and runs with the sparse solver. The AC sweep (`dec 100 10 10g`), the probes and the loops are the same as before.

Both logs print their analysis time. The bench writes the balance run's log as stability_balance.log, and the CI's time report counts it beside stability.log.

## Results

The figures are ngspice's total analysis time of each run, the balance deck and the loop deck added. Before is the CI run of 897e7b0. After is a hand run of `signoff sim` at each corner on this machine, at most two at a time, with integrator1 extracted and the other blocks from their schematics.

| Configuration | Corner | Before (s) | After (s) | Largest output difference before | Largest output difference after |
|---|---|---|---|---|---|
| tonebit | tt | 190.3 | 5.5 | 327 pV | 20 pV |
| tonebit | ss_cold | 272.6 | 5.5 | 55 pV | 49 pV |
| tonebit | ff_hot | 120.6 | 5.2 | 268 pV | 16 pV |
| crossings | ff_cold_rchigh_1v98 | 680.5 | 6.1 | 211 pV | 47 pV |
| crossings | ss_cold_1v98 | 486.4 | 7.2 | 35 pV | 44 pV |
| crossings | ss_cold_rclow_1v98 | 393.3 | 6.6 | 20 pV | 5 pV |
| crossings | ff_hot | 62.5 | 6.1 | 2.87 nV | 22 pV |
| crossings | ff_cold_1v98 | 375.4 | 5.5 | 10 pV | 35 pV |
| crossings | ff_hot_1v98 | 103.9 | 5.4 | 268 pV | 16 pV |
| crossings | ff_hot_rchigh_1v98 | 151.9 | 6.5 | 143 pV | 7 pV |
| crossings | ss_cold_rclow | 236.9 | 5.6 | 10 pV | 0.4 pV |
| crossings | ss_hot_1v98 | 128.2 | 6.4 | 16.2 nV | 38 pV |

The 12 runs took 3203 s before and 72 s after. At ff_cold_rchigh_1v98 the balance deck now needs 2,132 iterations and 1.3 s, and the loop deck 91 iterations and 5.8 s, of which the AC analyses take 5.2 s (a later hand run, side by side with tt). Of each run, the balance takes 0.4 to 1.7 s and the loop deck 4.3 to 6.1 s, most of it the AC analyses themselves. Every phase margin and unity-gain frequency is the same to the six digits that the bench prints, except at ff_cold_1v98, where they differ by at most 0.0003 deg and 0.0008%.

At ss_cold_1v98 and ff_cold_1v98 the old sweep's crossing happened to leave a smaller difference than the new search does. Both are at the floor of ngspice's rounding, which leaves up to some 50 pV between the outputs of the symmetric circuit. A search with a 0.1 pV tolerance does not get below it. At ff_cold_1v98 it ended 13 and 7 pV apart after 21 and 16 steps, when the bracket closed, and 44 pV apart after 40 steps without the bracket rule (hand runs of the balance deck).

A mismatch sample shows what the search gains when the balance is off zero. In sample 1 at tt (`signoff sim` with `--samples 2`), the new bench balances at 1.98283 mV input and -6.90899 mV feedback in 32 operating points and 4.4 s, and leaves 27 pV between the second integrator's outputs. The old deck on the same sample took 262.1 s and balanced at 1.98271 and -6.84078 mV. Its input was 0.12 uV off, because the crossing was interpolated between sweep points 0.2 mV apart, and this moved the second balance by 68 uV and left 0.21 uV between the second integrator's outputs. Every phase margin and unity-gain frequency of the two runs agrees to the printed digits.
