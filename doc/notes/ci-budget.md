# The CI budget does not close on transistor records

The architecture budgets the whole CI at 120 CPU-minutes, no run above 20 CPU-minutes and 30 minutes on 8 cores. The CI run of 897e7b0 took 344.0 CPU-minutes, and the CI run of d79d2de 424.4. Most of it is whole-modulator transient: three 2048-point sines, eight dc_transfer runs, five wake-ups and the power run.

## Where the time went

ngspice's "Total analysis time" counts elapsed time, not CPU. Twelve copies of one small deck run side by side on the 8-core machine printed 17 to 19 s of analysis time each, against 8 s of user and system CPU. Every deck now prints its own process CPU at the end from /proc (`process CPU time (seconds)`), and `python3 -m tonebit.cputime` sums it by bench beside the analysis time.

In one 128-period window of the sine deck at tt (hand run, integrator1 extracted), a clock period takes 152 accepted and 48 rejected timepoints. They sit at the clock edges, in 1 ns bins after the rising edge at 42.6, 17.4 and 18.9 per period (the StrongARM's decision, the retiming delay chain, the DAC edge), and after the falling edge at 28.0, 13.5 and 15.5 (the comparator's reset and the delay chain's falling edge). The other 25 ns of the period take about 10. Matrix load, two thirds of the time, grows with the 344 transistors.

## Attempts

1. The stability bench swept both balance points over 1302 DC points and solved the operating point of each of its 12 AC runs from scratch, each time by gmin stepping. It now finds the balance by a search on `op` and starts every AC run from a nodeset of the balanced point (doc/notes/stability-bench-cost.md). Its 12 runs fell from 3203 to 72 s with every margin unchanged to the printed digit, so every loop is now judged at every crossing.
2. The records were cut where the margin allows. dc_transfer holds power-down for 0.35 us instead of 1.05 us between its levels, and a mismatch sample converts both ends and zero, where its offset and gain error read in full, so a nominal run takes 1344 clock periods instead of 1434 and a sample 803. At tt the words moved by at most 18 LSB, the error read 0.3143% FS as before, and samples 1 and 2 read 0.8362% and 0.5615% FS (signoff sim, hand run). The wake windows end 4.55 us after each release instead of 6 us: on the waveforms of the CI run of 897e7b0 the judged settling times change by at most 0.01 us at every corner. The power bench averages 64 periods instead of 128 (0.9956 mW at tt against 0.995 mW over 128 periods, hand runs).
3. The cost per period was tried again. Gear integration took 1.29 s per period against 0.88 s with trapezoidal integration, with 215 accepted timepoints against 152 (the same window, side by side). Retiming on a clock edge would remove the delay chain's two slow edges, about 30 timepoints in 200, which cannot halve the cost. It also costs margin. In the model with the parameters of the CI run of 897e7b0, DAC edges 0.1 ns after the falling clock edge read 63.0, 64.8 and 58.2 dB at tt, ss_cold and ff_hot (16,384 points, seed 1), against 70.5, 69.8 and 69.6 dB as built. Scaling the second DAC's weight c alone recovers at best 65.4, 65.4 and 64.3 dB (c 1.2 to 1.5 times the built value), so that retiming would also need a direct feedback path around the second integrator, which is not built.

## Result

The CI run of 863e207 took 272.4 CPU-minutes and 60.6 minutes on 8 cores, against 344.0 and 71.0 for 897e7b0. The stability bench took 125 s of analysis time for 21 runs, and dc_transfer 112.4 CPU-minutes with its block runs, against about 130 for 897e7b0. The whole-modulator decks cost 0.71 to 0.99 s of CPU per clock period in that run, more than the 0.65 s of dc_transfer in the run of 897e7b0, so the shorter records saved less than their clock periods. The README, section Simulation cost, gives every bench.

## Why it is out of reach

The sine cannot be shortened. Over 200 seeds at each corner's parameters (model bench, sine scatter), the 2048-point record at ss_cold already scatters by 2.2 dB rms around 66.4 dB, with a 2.4% chance of a draw under 62 dB against at most 0.5%. A 1024-point record scatters by 3.1 dB. The 256 settling cycles cannot be cut either: on the transistor bitstream of the CI run of 897e7b0 at ss_cold, the same 2048 points read 65.0 dB after 256 cycles and 63.9 dB after 128, because the start-up transient lasts about 200 cycles.

Even at the cost per period of 60ae26f (0.58 s of CPU at tt), the three sines (3 x 2304 periods) and dc_transfer (3 x 1344 and 5 x 803 periods) alone would take about 145 CPU-minutes. A sine run takes 30 to 40 CPU-minutes, above the 20 allowed for one run. The time guards are set at about three times each run's measured time, at most 60 minutes, and the sine's guard of 60 minutes is less than twice its time, so a machine of half this machine's speed would stop it.

That happened in the landing CI run of e48832f. Its machine took 2.1 times this machine's CPU for the same runs (dc_transfer's longest run 37.1 CPU-minutes against 17.8, all of dc_transfer 224.9 against 112.4), so all three sines reached their 60-minute guard before the end of their records, and the tonebit configuration failed with 102 minutes of the 120 gone. The guard stays at 60 minutes, the most that the architecture's budget allows. The sine deck now runs with device bypass, which cuts its CPU by 27% with the DAC edges unchanged (doc/notes/klu-bypass-powerdown.md), so it fits a machine about 2 times slower than this one; beyond that only a lower cost per clock period helps.
