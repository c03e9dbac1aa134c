# The first integrator swings beyond its range at ff_hot

Short runs of the whole modulator with the resonator (schematic, 224 clock periods at +-0.75 FS DC and 430 periods of the -6 dBFS sine from its peak, pd and rst driven through kit inverters, run by hand) gave these peaks of y1 per side against vcm. The range is where integrator1's DC gain, with the transconductors on and its load held at balance, stays within 6 dB of its peak and above 30 dB (DC sweep of the input, schematic, run by hand).

| Corner | y1 at +-0.75 FS (V) | y1 at -6 dBFS (V) | y1 without the resonator at -6 dBFS (V) | range within 6 dB (V) | range above 30 dB (V) |
|---|---|---|---|---|---|
| tt | -0.412 to +0.412 | -0.399 to +0.399 | -0.382 to +0.382 | -0.445 to +0.444 | -0.487 to +0.486 |
| ss_cold | -0.338 to +0.336 | -0.331 to +0.327 | -0.308 to +0.306 | -0.495 to +0.490 | -0.523 to +0.517 |
| ff_hot | -0.475 to +0.485 | -0.502 to +0.512 | -0.463 to +0.472 | -0.372 to +0.379 | -0.421 to +0.427 |

At ff_hot y1 passes the 30 dB points by about 80 mV, and it did so by about 45 mV before the resonator at -6 dBFS and by 70 mV at +0.75 FS (-0.484 to +0.495 V), so the miss is not new. The low resistors and capacitors make the first integrator step further per clock period (int1_dac_per_s is 1.23e7 V/s per FS at ff_hot against 9.0e6 at tt), while the higher temperature lowers the OTA's gain at a given swing. The resonator adds about 40 mV to the peak at ff_hot and 25 mV at ss_cold in these runs, one draw each of a chaotic loop (the runs without it keep the input tap load and leave the resonator out).

This is left open. The model carries no dependence of the leak on the swing, so its SNDR at ff_hot does not show the cost, and the transistor sine at ff_hot (67.6 dB in the CI run of b8206d4) is the check. A longer T1, with the second integrator and c scaled to keep the loop, or more headroom in ota1's loads would be the fix.
