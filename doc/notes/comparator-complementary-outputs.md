# A slow decision left both DAC outputs low

The wake bench at tt (schematic) showed the first integrator's output common mode kicking by about 1.3% every few tens of cycles, at zero input and at +0.75 FS. A probe run at +0.75 FS found both d1p and d1n low for about half a clock period at each kick. q had fallen while qb stayed low.

When the input of the comparator is near zero, both outputs of the StrongARM fall together for a while before it regenerates, so both inputs of the NAND SR latch can be asserted at the retiming edge. The master-slave flip-flop then captured the same level on both of its halves, and q and qb, each taken from one half, were both low. The DAC drove both sides to ground, which is a common-mode kick and, worse, a half period of zero differential feedback that the loop does not shape.

qb is now taken from q through an inverter, so the two are always complementary. A slow decision can at most repeat a bit. The same probe run gives an output common mode within 0.2% of its mean, and both DAC outputs are low together for 0.08% of the time, at the edges.

Taking qb from q, though, put the DAC's rising and falling edges up to 68 ps apart (doc/notes/dac-edge-asymmetry.md). The retiming master now captures dec alone, and q and qb come from the two nodes of one slave that this single bit drives, so they stay complementary and switch together.
