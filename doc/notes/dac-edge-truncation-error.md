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
