# The modulator overloaded at +0.75 FS at ff_hot

dc_transfer at ff_hot read the +0.75 FS word 3.26% FS high (CI run of the previous version), and the wake bench at ff_hot never held the common modes within 1% after its +0.75 FS wake-up. A probed copy of the wake run at ff_hot (run by hand, schematic) showed the cause: once the integrators left reset, the bitstream fell into runs of about 14 ones and 2 zeros, the second integrator's outputs sat flat at about 1.65 V and 0.3 V, at the limits of the OTA, and its summing nodes swung by 0.15 V per side, which dragged the transconductors' common-mode loops (gmc2's pg moved from 0.9 V to 1.35 V). With the low resistors and capacitors of ff_hot every RC falls, so each integrator swings further per clock period, and the second one clipped. A clipped last integrator delays the comparator's decisions, and the loop runs into a long limit cycle.

With a single-bit quantizer only the sign of the second integrator's output matters, and every path into it (R2 from y1, Rdac2 from the DAC) scales with 1/C2. C2 was doubled to 1 pF per side, which halves the swing and leaves the loop unchanged. The wake bench at ff_hot then settles in 1.49 us, its bitstream after the +0.75 FS wake-up averages 0.877 ones (0.875 expected), and dc_transfer at ff_hot gives a worst error of 0.31% FS (hand runs, `signoff sim signoff/tonebit.toml BENCH --corner ff_hot`, schematic).
