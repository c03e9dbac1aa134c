# Timestep breakpoints cost more than tight truncation-error control

The whole-modulator benches ran with trtol = 7 (`.options xtrtol=7`) and resolved the DAC edges with timestep breakpoints every 50 ps from 1.5 to 3.3 ns after each clock edge (doc/notes/sine-dac-edge-timestep.md). Each breakpoint makes ngspice cut the next step to a tenth of the gap to the following one, so the 36 breakpoints of a period cost about 150 timepoints, nearly two thirds of the total.

The cost was found with `.options acct` on the sine deck at tt, schematic, over its first 5 us (160 periods, the first 1.7 us in power-down and reset), with all variants run side by side on one 8-core machine. The DAC edge spread is the rms delay from the IP clock's rising edge to d1p crossing mid-rail, over the edges after 1.5 us.

| Timestep control | Timepoints per period | Rejected | Iterations | Analysis time (s) | Edge spread rising / falling (ps rms) |
|---|---|---|---|---|---|
| trtol 7, 50 ps breakpoints, Sparse | 237 | 1816 | 215739 | 159.6 | 10.8 / 11.1 |
| trtol 7, no breakpoints | 84 | 2313 | 108987 | 85.6 | 5480 / 56 |
| trtol 1, no breakpoints, Sparse | 150 | 7667 | 157804 | 113.9 | 1.5 / 1.1 |
| trtol 1, no breakpoints, KLU | 150 | 7674 | 157825 | 98.5 | 1.5 / 1.2 |
| trtol 1, no breakpoints, KLU, 4 ns maximum step | 130 | 7756 | 145371 | 97.1 | 1.8 / 1.2 |
| trtol 2, no breakpoints, KLU | 123 | 4678 | 136970 | 83.5 | 5.4 / 8.9 |
| trtol 1, Gear, KLU | 209 | 13415 | 206768 | 129.7 | 0.9 / 1.2 |

The rising-edge figure without breakpoints at trtol 7 includes edges detected far from their clock edge, which is the same failure that the breakpoints were added for. The last three rows ran in a second batch beside the first row's deck, and the times of different batches differ by up to 15% on a loaded machine, so compare iterations across batches.

With trtol 1, which is what ngspice chooses by itself for decks with XSPICE devices, the truncation-error control follows every fast edge of the comparator, the retiming flip-flop and the DAC. The DAC edge spread falls from 11 ps to under 2 ps rms and the breakpoints are not needed. sine and dc_transfer now run with `.options xtrtol=1 klu`, no breakpoints and a 4 ns maximum step. KLU is safe there because neither deck runs .noise.

The iterations per period fall to 67% of the breakpoint version, and the analysis time to about 60%. That does not reach the 40% aimed at. The timepoints left sit at the clock's rising edge (38 per period, the StrongARM decision and the retiming), in the DAC window (29) and at the clock's falling edge (53, the StrongARM reset and the retiming master), and each takes 3.7 Newton iterations.

## Second round: extraction, bypass and the corners

The drawn integrator1 first reached the benches as signoff's own extraction, in which every finger is a device of its own: 460 devices against 89 in the schematic. The first 5 us of the sine deck at tt then cost 201.7 s against 69.9 s for the schematic, with the same 120,000 iterations, and the CI's sine at tt did not finish within its 60 minutes. The benches now simulate the project's own extraction (layout/extract.tcl), where Magic merges the parallel fingers of each device into one line with M, so integrator1 has 110 devices and the same deck costs 90.9 s.

A second batch, run side by side on the same deck (first 5 us, schematic unless marked), measured these options. Timepoints and iterations are ngspice's counts, the time is its total analysis time, and the edge spread is that of the DAC edge against the clock, as above, over the 25 to 31 edges after 1.5 us.

| Options | Iterations | Timepoints (rejected) | Time (s) | Spread at tt, rising / falling (ps rms) | Spread at ss_cold (ps rms) |
|---|---|---|---|---|---|
| trtol 7, 50 ps breakpoints, Sparse | 130989 | 39456 (1475) | 100.8 | 11.1 / 9.5 | 2.8 / 5.1 |
| trtol 1, KLU, 4 ns maximum step | 120689 | 29894 (7313) | 77.5 | 1.2 / 1.1 | 4.0 / 4.9 |
| the same with bypass | 120097 | 29802 (7151) | 60.4 | 1.3 / 1.2 | 4.1 / 4.3 |
| trtol 2, KLU, bypass | 94987 | 21768 (4327) | 44.8 | 6.8 / 5.4 | 11.3 / 16.9 |
| trtol 3, KLU, bypass | 82503 | 17984 (2991) | 37.6 | 10.8 / 9.1 | 17.5 / 36.6 |
| trtol 2, KLU, bypass, reltol 2e-3 | 77952 | 16838 (3113) | 36.3 | 12.5 / 14.3 | |
| trtol 2, KLU, bypass, chgtol 3e-14 (extracted) | 72777 | 14759 (2248) | 38.6 | 23.9 / 27.2 | |

The rows ran in three batches on one 8-core machine, and times of different batches differ by up to 15%, so compare iterations across rows.

`.options bypass=1` lets ngspice skip the evaluation of a device whose terminal voltages have not moved since the last iteration, which cut the load time by a third with no change in the edge spread. vntol of 1e-5, abstol of 1e-11, itl4 of 20, a 100 ps clock edge, a clock without breakpoints (a smooth tanh of a sine, which the timestep then skipped over, so the clock edges moved by up to 0.4 ns) and a smooth timestep guide across the DAC window (a capacitor driven by a narrow periodic bump, which added timepoints and did not lower the spread at trtol 2) gave nothing useful.

trtol 2 would bring the cost to 44% of the breakpoint version, but it lets the edge spread at ss_cold grow to 11 to 17 ps rms, beyond the 11 ps that the breakpoint version gave at tt. Bypass was then dropped too, because together with KLU it once held a false operating point through a whole power-down run (doc/notes/klu-bypass-powerdown.md). sine and dc_transfer therefore keep trtol 1 with KLU, at about 77% of the breakpoint version's analysis time on the schematic, and the merged extraction keeps the drawn integrator close to that. The remaining timepoints sit at the clock edges, where the StrongARM, its reset, the SR latch, the delay chain and the retiming flip-flop switch in turn, so the 40% aimed at is not reached. wake, power and powerdown, which judge no DAC edge, keep trtol 7 and add KLU.
