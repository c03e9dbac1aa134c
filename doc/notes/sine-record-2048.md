# The 4096-point sine outgrew its time guard

With the level shifters, the matched slave, the resonator and the input tap load, the whole-modulator sine ran at about 57 clock periods a minute with three corners side by side, so the 4096-point record (4368 periods) would have taken about 77 minutes against the bench's 60-minute guard. The CI attempt on ecb8609 was stopped there.

The sine now converts 2048 points after 256 settling cycles (5 input cycles, fin = 78.125 kHz), with a 130-minute guard. For the circuit of that time (the resonator at g = 0.023, T1 = 187.5 ns, CI run of d79d2de) the model reads 69.2 to 71.3 dB at the three corners, and over 200 seeds of a 2048-point record at each corner's CI parameters it scatters with a standard deviation of 1.8 to 2.4 dB, lowest draw 64.2 dB at ss_cold, none below 62 dB (hand script on the model). The transistor sine then read 67.87, 66.47 and 69.10 dB at tt, ss_cold and ff_hot, with 2089 to 2347 s of analysis time a corner (signoff sim, hand run). Where the per-period cost rose is found in doc/notes/clock-path-cost.md. With the clock shifter the guard was 100 minutes, and it is now 60 minutes, the most that any bench may take (doc/notes/ci-budget.md).
