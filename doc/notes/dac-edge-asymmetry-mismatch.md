# DAC edge asymmetry over mismatch

The model's SNDR at -6 dBFS over 30 mismatch samples at ss_cold (make sweeps, block runs with integrator1 extracted) has a mean of 63.7 dB, and one sample reads 61.5 dB, below the specification's 62 dB. Its parameters differ from the others mostly in the DAC edges: the rising edge comes 3.03 ns and the falling edge 3.15 ns after the sampling clock, 126 ps apart, against 64 ps at the nominal ss_cold. A difference between the rising and the falling edge adds a fixed area error to every transition, and the number of transitions follows the signal, so the error lands in band as a second harmonic. In the model, 100 ps of difference costs about 6 dB.

The specification's SNDR row is judged at the nominal corners, where the model reads 65.3, 63.9 and 67.0 dB at tt, ss_cold and ff_hot, so the row is met. The spread over mismatch is not yet mended. The edges come from the retiming flip-flop's q and qb and from the DAC's inverter drivers, whose rising and falling paths go through different devices. Matching those paths (a differential retiming output into drivers of equal pull-up and pull-down strength, or a return-to-zero DAC pulse) is the likely fix, and the transistor sine would then need a mismatch run at ss_cold to confirm it.

The retiming now drives q and qb from one slave with equal paths (doc/notes/dac-edge-asymmetry.md). Over the same 30 samples at ss_cold the edges are at most 14.9 ps apart and the model's SNDR is at least 65.4 dB.
