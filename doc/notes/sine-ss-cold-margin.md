# Transistor sine at ss_cold

The CI run of commit a8df427 read the transistor sine (4096 points after 256 settling cycles, integrator1 extracted) at 62.36, 61.60 and 69.15 dB at tt, ss_cold and ff_hot. The CI run of a686d17 had read 65.9, 63.3 and 65.2 dB. Between the two, no circuit changed: Magic numbered the extracted integrator1's capacitors differently after a change to the layout script's labelling, which reorders ngspice's matrix. The loop is chaotic, so its bitstream and its in-band quantization noise are drawn afresh, and the harmonics stay 72 dB or more below the tone at every corner. A 4096-point record still scatters by 2 to 4 dB from such a draw, more than the 1.4 dB rms that a record of 29 white noise bins would suggest, because a single-bit loop's in-band noise is not white.

The model, whose 65,536-point record scatters by a few tenths of a dB, reads 66.0, 64.1 and 66.5 dB at the nominal corners with the block parameters of the same CI run, so ss_cold has about 2 dB of margin on average and the draw can take it below 62 dB. In the model the retiming delay of 3.1 to 3.2 ns at ss_cold (2.2 ns at tt) costs about 3.5 dB, and the 64 ps between the rising and the falling DAC edge about 1.8 dB. Retuning c does not recover it: 13 to 19 units of Rdac2 all read within 1 dB of the 17 drawn.

One attempt is recorded. With the four long inverters of the retiming delay at L = 0.6 um instead of 0.9 um, the DAC edges come 2.22 and 2.29 ns after the clock at ss_cold and 1.50 and 1.54 ns at tt, but the model reads 64.2 dB at ss_cold and 66.2 dB at tt (model bench, hand runs), within 0.2 dB of the drawn delay, and the comparator bench at ss_cold no longer finds a retimed decision for a 1 mV input, so the delay no longer covers the slowest decision. The delay alone is therefore not what limits ss_cold. In the model, the same parameters with equal rising and falling edges read 65.7 dB at the drawn delay and 67.4 dB at 2.2 ns, so the edge difference, which stays near 65 ps at ss_cold with either delay, is the part to mend.

The fix is a pair of DAC edges that match. A likely source of the difference, not yet confirmed by a bench, is that qb is taken from q through one more inverter, so the DAC's gate drives from q and qb switch one gate delay apart, and that delay differs between rising and falling edges. Matching them (a q and qb of equal delay from the retiming flip-flop, or DAC drivers whose pull-up and pull-down paths switch together) is not done yet, so the row stands in signoff/pending (doc/notes/dac-edge-asymmetry-mismatch.md).
