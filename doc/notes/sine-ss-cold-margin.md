# Transistor sine at ss_cold

The CI run of commit a8df427 read the transistor sine (4096 points after 256 settling cycles, integrator1 extracted) at 62.36, 61.60 and 69.15 dB at tt, ss_cold and ff_hot. The CI run of a686d17 had read 65.9, 63.3 and 65.2 dB. Between the two, no circuit changed: Magic numbered the extracted integrator1's capacitors differently after a change to the layout script's labelling, which reorders ngspice's matrix. The loop is chaotic, so its bitstream and its in-band quantization noise are drawn afresh, and the harmonics stay 72 dB or more below the tone at every corner. A 4096-point record still scatters by 2 to 4 dB from such a draw, more than the 1.4 dB rms that a record of 29 white noise bins would suggest, because a single-bit loop's in-band noise is not white.

The model, whose 65,536-point record scatters by a few tenths of a dB, reads 66.0, 64.1 and 66.5 dB at the nominal corners with the block parameters of the same CI run, so ss_cold has about 2 dB of margin on average and the draw can take it below 62 dB. In the model the retiming delay of 3.1 to 3.2 ns at ss_cold (2.2 ns at tt) costs about 3.5 dB, and the 64 ps between the rising and the falling DAC edge about 1.8 dB. Retuning c does not recover it: 13 to 19 units of Rdac2 all read within 1 dB of the 17 drawn.

The fix is a shorter retiming delay at ss_cold, with the comparator's decision still complete before it, and matched rising and falling DAC edges (doc/notes/dac-edge-asymmetry-mismatch.md). Neither is done yet, so the row stands in signoff/pending.
