# Benches that open a servo lost integrator2 with the resonator on y2

With the resonator wired as in the modulator, from y2 into integrator1's taps, the model bench at tt read int2_dc_gain_db = -8.9, int2_leak_per_s = 2.1e7 1/s and an SNDR of 43.1 dB (`signoff sim signoff/tonebit.toml model --corner tt --schematic`), and int2_gain gave no figure in any of 10 samples at tt and ss_cold, because its uncompensated gain read -21 dB (same command with int2_gain and `--samples 10`).

Both benches balance integrator1 with a servo on its input and then open that servo, so that OTA1's output resistance stays in series with R2. integrator1 then runs open at DC, and the resonator closed a path from y2 through integrator1 back into integrator2. Every transfer into y2 carried integrator1's open DC gain around that path, and the fits and the gain bench took it for integrator2's own.

In both benches the resonator's two loads are now separate: one resonator loads y2 into the mid-supply source, and another loads integrator1's taps from it. In the model's filter run the second one is driven from a test source, which also gives the resonator's gain into integrator1. The model bench then read int2_dc_gain_db = 35.4, g = 0.0231 and 68.0 dB, and int2_gain at tt 128.8 to 148.7 nS over 10 samples (schematic). int1_gain keeps the resonator from y2 into the taps, because its servos stay closed, and a second servo holds y2 at balance through integrator2's DAC input as the loop does.
