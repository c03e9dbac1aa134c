# dc_transfer words scattered by up to 2% FS

With the circuit of the overload fix (int2-swing-overload.md), dc_transfer gave worst errors of 1.83% FS at tt, 0.43% at ss_cold and 1.89% at ff_hot, and 0.21 to 2.35% over the 5 mismatch samples at tt (`signoff sim signoff/tonebit.toml dc_transfer`, schematic). The errors moved from level to level between runs, and consecutive settled words at one level differed by up to 0.9% FS (100266 and 102548 at +0.375 FS, tt). For an ideal second-order loop the sinc3 by 64 bounds a word's error to about 256/64^3 of the quantiser's error, near 0.1% FS, so the scatter was not the loop's.

The sine bench had already met the cause: left to ngspice's timestep control, the DAC edges land up to 0.1 ns off at random, which adds white noise in band (sine-dac-edge-timestep.md). dc_transfer had no timestep breakpoints. It now sets the same nine breakpoint sources in the window where the DAC switches. The same run then gives 0.24% FS at tt, 0.30% at ss_cold and 0.24% at ff_hot, and 0.17 to 0.43% over the 5 samples, and consecutive words at one level agree within 0.03% FS. A run now costs about 1430 s of ngspice analysis time with eight runs sharing the machine, against 562 s for one run without the breakpoints with three sharing it.
