# DAC driver leakage in power-down

The first DAC drivers used PMOS at L = 0.15 um. In power-down at ff_hot they leaked 2.1 uA from vdda, and 1.4 uA of it flowed through the DAC resistors into the summing node (benches/dac.sp, ff_hot, schematic). The kit's pfet_01v8 at L = 0.15 um has a threshold near 0.3 V at ff_hot, so an off device with 1 V across it conducts about 23 nA per um.

The output PMOS now use L = 0.18 um and the NOR pull-ups L = 0.2 um, widened to keep the on-resistance under 0.2% of the resistor at ss_cold. The same bench now gives 26 nA from vdda and 22 nA through the resistors at ff_hot.
