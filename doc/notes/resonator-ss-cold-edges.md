# The resonator alone left ss_cold below the stretch row

With the resonator at g = 0.023 the model bench read 68.0, 66.0 and 68.1 dB at tt, ss_cold and ff_hot (schematic), so ss_cold missed the 68 dB stretch row.

The differential DAC's rising edges still centre 68 ps before its falling ones at ss_cold (model edges run). Every transition then adds a fixed area error, and the number of transitions follows the signal, so the error folds into band as distortion that the resonator's noise-transfer zeros do not shape. The same parameter file with dac_rise_s set to dac_fall_s reads 68.1 dB. A larger g does not recover it: g = 0.035 gains 0.5 dB at ss_cold with the measured edges and costs 3 dB at ff_hot, where the zero moves to 216 kHz.

Over 30 mismatch samples at ss_cold the model reads 61.8 to 67.9 dB, with 18 samples under 66 dB and the lowest where the edges differ by 113 ps, and 67.0 to 69.2 dB with equal edges (samples sweep, schematic, with the input tap load). The fix is the matched DAC edges, built separately. g stays at 0.023.
