# The resonator's DC term doubled the DC transfer's gain error

dc_transfer's worst word error rose with the resonator from 0.22, 0.29 and 0.21% FS (CI of b8206d4) to 0.39, 0.40 and 0.44% FS at tt, ss_cold and ff_hot (CI of d79d2de), and read 0.306, 0.321 and 0.346% FS after T1 was lengthened (CI of cd729a3). At the nominal sample of every corner the error is a gain error. The words of that last run at +0.75, -0.75, +0.375 and -0.375 FS read 0.74694, -0.74694, 0.37333 and -0.37334 at tt (schematic blocks, integrator1 extracted), so the word falls short of the level by 0.41% of the level at both signs and both amplitudes, and the word at 0 FS reads 0.

The model reproduces it within 0.07% FS (0.747665 at +0.75 FS against 0.746941), so the cause lies in the loop and not in an unmodelled circuit error. The model was run again on the noiseless DC parameters of that CI run with single terms set to zero (tonebit.model --levels, hand runs). The word at +0.75 FS at tt then reads:

| Terms in the model | Word at +0.75 FS |
|---|---|
| all, as built | 0.747665 |
| without the resonator | 0.749321 |
| without integrator1's leak | 0.749352 |
| without integrator2's leak | 0.747635 |
| without the resonator and both leaks | 0.750992 |

The ideal loop reads 0.13% above the level, because the DAC levels are 0.9987 of the supply. Integrator1's finite DC gain (41.3 dB with the transconductors on) and the resonator each take about 0.22% of the level off that, and integrator2's leak takes nothing. At ss_cold the finite gain takes 0.29% and the resonator 0.16%, and at ff_hot 0.20% and 0.27%.

The resonator's part follows from integrator1's balance at DC. The mean of integrator1's input must vanish, so the DAC's mean differs from the input by g times the mean of y2 over the supply. With a single-bit quantizer the mean of y2 is not held at zero by anything. It follows the input, at about 0.07 of the input level in FS at tt, so with g = 0.032 the term reads as a gain error of about 0.22%. Before the resonator only the finite-gain part was there, which is the 0.22% FS of b8206d4.

The ratio of the tap loads is not the cause. The model bench of the same run reads int1_input_per_s 6391632 and int1_dac_per_s 6392008 per second at tt, equal to 0.006%.

## What was done

Nothing was changed. The term is a property of the loop that the resonator's noise-transfer zero needs, not a circuit error, and trimming it out would take a Rin1 to Rdac1 ratio 0.2% off unity, which unit resistors cannot give without a part of a unit in one string. The word error stays inside the specification's 2% FS with more than 1.6% FS of margin at every nominal corner.

Over the five mismatch samples at tt the worst error reads 0.37 to 0.61% FS. There the word at 0 FS moves by -0.0012 to +0.0032 FS, an offset that adds to the gain error on one side. The model's words in those samples carry offsets of their own from the block runs (up to 0.0027 FS) that do not follow the transistors' in sign, so the model gap there reads 0.32 to 0.48% FS against 0.06 to 0.08% FS at the nominal corners.

The CI run of 897e7b0, with the power-down switches and the clock shifter, reads 0.314, 0.324 and 0.384% FS at tt, ss_cold and ff_hot, and 0.46 to 0.83% FS over the five samples at tt, where the model gap reaches 0.74% FS in the first sample.
