# DAC rising and falling edges apart

The model's edges run (model bench, integrator1 extracted, comparator and DAC from their schematics) put the differential first DAC's rising transitions 37.9, 67.6 and 20.3 ps before its falling ones at tt, ss_cold and ff_hot. A difference between the two edges adds a fixed area error to every transition and lands in band as a second harmonic, and the model read 66.0, 64.1 and 66.5 dB.

The cause was the retiming output. q came from the slave and qb from q through one more inverter, whose rise and fall differ. At ss_cold qb fell 142 ps and rose 242 ps after q, so each differential crossing took half of that difference with it. The DAC itself is symmetric in the differential sense, because every transition moves one side up and the other down through identical drivers.

The master of the retiming flip-flop now captures dec alone, so q and qb always come from one bit (doc/notes/comparator-complementary-outputs.md gives the reason). Two static inverters drive the slave with both polarities of that bit, both slave nodes switch together through equal pass gates when ckd rises, and q and qb are equal inverters on the two slave nodes. The slave keepers carry matching dummy devices, because the power-down device on one side alone left the keepers unequal and moved the edges by 3 ps at ss_cold.

The first version of this retiming used pass gates, slave drivers and output inverters of 0.84 um. Its edges were 1.5 to 4.5 ps apart at the corners, but over 30 mismatch samples at ss_cold the difference spread with a standard deviation of 10.6 ps and reached 24.3 ps. Its slave nodes moved slowly, so small current mismatches in the drivers, pass gates and output inverters turned into timing. The slave drivers, pass gates and output inverters are now twice as wide, and the last two inverters of the delay chain are wider for sharp ckd and ckdb edges.

| Run (model bench) | Before | After |
|---|---|---|
| tt, rise minus fall | -37.9 ps | 0.8 ps |
| ss_cold, rise minus fall | -67.6 ps | 0.3 ps |
| ff_hot, rise minus fall | -20.3 ps | 0.02 ps |
| ss_cold, worst of 30 mismatch samples | 126 ps (make sweeps) | 14.9 ps (standard deviation 5.1 ps) |
| SNDR at tt, ss_cold, ff_hot | 66.0, 64.1, 66.5 dB | 67.9, 66.3, 66.6 dB |
| SNDR at ss_cold over 30 mismatch samples | 61.5 dB lowest | 65.4 dB lowest, 66.3 dB mean |

The model figures in this table belong to the loop as it stood then, without the resonator and with T1 = 187.5 ns. With the resonator and T1 = 258 ns the model reads 70.40, 69.76 and 68.99 dB at tt, ss_cold and ff_hot, and 68.6 to 70.9 dB over 30 mismatch samples at ss_cold (CI run of cd729a3, and a hand run of the model bench on that commit).

q and qb stay complementary. In a deck of the whole modulator at tt (integrator1 extracted, trtol 1) that wakes at 0 FS and then at +0.75 FS, d1p and d1n sit on the same side of half the supply for 0.009% and 0.002% of the conversion time. The same deck was not run on the earlier retiming.
