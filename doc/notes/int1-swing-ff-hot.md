# The first integrator swung beyond its range at ff_hot

With C1 = 1.8 pF (T1 = 187.5 ns), short runs of the whole modulator with the resonator (schematic, 224 clock periods at +-0.75 FS DC and 430 periods of the -6 dBFS sine from its peak, run by hand) gave these peaks of y1 per side against vcm. The range is where integrator1's DC gain, with the transconductors on and its load held at balance, stays above 30 dB (DC sweep of the output through the balance servo, schematic, run by hand; int1_range now measures the same on the extracted netlist and reads 0.486, 0.520 and 0.423 V).

| Corner | y1 at +-0.75 FS (V) | y1 at -6 dBFS (V) | range above 30 dB (V) |
|---|---|---|---|
| tt | 0.412 | 0.399 | 0.487 |
| ss_cold | 0.338 | 0.331 | 0.520 |
| ff_hot | 0.485 | 0.512 | 0.423 |

At ff_hot y1 passed the 30 dB points by 60 to 90 mV. The low resistors and capacitors make the first integrator step 37% further per clock period than at tt, and the same corner has the narrowest range. The sweep shows what sets the range: the falling output meets the input pair's triode edge near the summing-node common mode minus the pair's threshold, and the lvt pair's threshold is lowest when fast and hot. The rising side had about 0.3 V to spare.

## Attempts

1. Output common mode raised. A resistor from ota1's common-mode sense node to vssa lifts the output common mode by 5 to 20% of vcm. The 30 dB range at ff_hot then grew from 0.423 to at most 0.51 V per side (10% lift: 0.505 V), because the PMOS loads then limit the rising side. Worse, y1's common mode reaches integrator2's summing nodes through R2, and gmc2's common-mode loop, whose loads can only source current, ran out of range: its load current fell from 514 nA to 27 nA at ff_hot and integrator2's summing nodes sat 29 mV above vcm (operating point, schematic). Rejected.
2. A regular-threshold input pair. The higher threshold moves the triode edge down: the range grew to 0.53, 0.58 and 0.60 V per side at ff_hot, tt and ss_cold. At ss_cold, however, the pair's higher Vgs left ota1's tail at 74 mV (165 mV with the lvt pair), under the 0.15 V that the tail keeps at every corner, and its current fell by 7% (operating point, schematic). Rejected.
3. A longer T1 with the loop rescaled. C1 rises by k = 1.38 to 2.48 pF per side, drawn as two plates each because the kit's MIM generator stops at 30 um. Every swing then falls by k, and the loop keeps its shape when c is divided by k (Rdac2 from 17 to 23 units, c = 0.26) and the resonator's conductance multiplied by k (8 units a side instead of 11, g = 0.032, and the input tap load from 22 to 16 units), which leaves the noise-transfer zero in place. Kept.

## Result

With attempt 3, short runs of the whole modulator (integrator1 extracted, 256 periods at +-0.75 FS DC after reset and 462 periods of the -6 dBFS sine, hand runs of the sine deck with its input changed) gave the peaks below, with the unchanged range beside them.

| Corner | y1 at +-0.75 FS (V) | y1 at -6 dBFS (V) | range above 30 dB (V) |
|---|---|---|---|
| tt | 0.278 | 0.294 | 0.486 |
| ss_cold | 0.234 | 0.238 | 0.520 |
| ff_hot | 0.370 | 0.375 | 0.423 |

The model bench reads 70.4, 69.8 and 69.0 dB at tt, ss_cold and ff_hot, against 71.3, 70.3 and 69.2 dB before (integrator1 extracted, hand runs). The sine and dc_transfer benches now print y1_peak_v, and int1_range the range, held to 0.40 V per side by rows of the project's own.
