# int1_gain read no gain with the resonator from its load

With the resonator from the loading integrator2's output into integrator1's taps, and integrator2's DAC input held at the mid-supply source as before, int1_gain read a gain of -0.9 dB with the transconductors on and -1.1 dB with them off at tt, so it judged integrator1 as not working (schematic, 2 samples, hand run of a copy of the bench).

integrator2 ran open at DC with about 35 dB of gain, so the resonator closed a DC loop from y1 through integrator2 and back into integrator1 with a gain of g A2, near 1.3. The bench's gains then measured that loop, about 1 / (g A2), and not integrator1.

A second servo now holds y2 at balance through integrator2's DAC input, as the modulator's loop does on average, and the resonator still loads y2 and the taps. Because integrator2's summing node is then a virtual ground, R2 also loads y1 at DC, which it did not while integrator2 ran open. That alone raises the net conductance at tt from 40.3 to 64.8 nS to 53.5 to 85.3 nS over 10 samples and leaves the boost unchanged (14.09 to 18.12 dB), and the resonator then moves them to 56.3 to 89.7 nS and 14.01 to 17.97 dB (int1_gain, schematic, copies of the bench with the servo and without the resonator). The Norton current of the feedback path leaves out the current that the first tap passes to the resonator, which would otherwise overstate it by about 9%.
