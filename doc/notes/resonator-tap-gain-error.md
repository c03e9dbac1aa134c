# The resonator's tap load put a gain error on the DC transfer

With the resonator on the first Rdac1 taps, dc_transfer at tt read a worst word error of 1.02% FS at -0.75 FS (schematic, nominal sample), and 1.13% and 1.27% FS in the first two mismatch samples, where the CI run before the resonator read 0.22% FS (extracted). The model's words moved with them (0.7606 against 0.7596 on transistors at +0.75 FS, a gap of 0.11% FS), and the model bench read int1_input_per_s 1.8% above int1_dac_per_s.

The resonator's 906 kOhm to y2 sits beside the tap's 16.7 kOhm Thevenin resistance, so it diverts 1.8% of the DAC's current before it reaches the summing node. The input strings carried no such load, so the loop balanced the input against a DAC 1.8% too weak, which is a gain error of 1.35% FS at 0.75 FS.

integrator1 now carries a line of 22 of the resonator's units between its first input taps (ra1 and rb1). For a differential input its midpoint is a virtual ground, so each input tap sees the same 906 kOhm as a DAC tap, and the line draws no common-mode current from the inputs. The model bench at tt then read int1_input_per_s and int1_dac_per_s equal (9.0174e6 V/s per FS, schematic), and dc_transfer at tt read a worst word error of 0.38% FS with a model gap of 0.099% FS (schematic, nominal sample).
