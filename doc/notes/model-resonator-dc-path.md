# The model's filter run lost integrator2 with the resonator on y2

With the resonator wired in the filter run as in the modulator, from y2 into integrator1's taps, the model bench at tt read int2_dc_gain_db = -8.9, int2_leak_per_s = 2.1e7 1/s and an SNDR of 43.1 dB (`signoff sim signoff/tonebit.toml model --corner tt --schematic`).

The filter run balances integrator1 with a servo on its input and then opens that servo, so that integrator1 runs open at DC while a second servo holds y2 at balance through the second DAC. The resonator closed a path from y2 back into integrator1, and the transfers into y2, which the run divides by the second servo's sensitivity, then carried integrator1's open DC gain around that path. The fit of integrator2 took that for its own leak.

The resonator that feeds the taps is now driven from its own test source around the mid-supply source, which also gives its gain into integrator1, and a second resonator loads y2 into the mid-supply source, as the taps do in the modulator. The same run then read int2_dc_gain_db = 35.4, g = 0.0231 and 68.0 dB.
