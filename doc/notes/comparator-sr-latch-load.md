# Comparator SR latch load

The StrongARM first drove the NAND SR latch directly, on the NMOS next to the output. That device's gate capacitance depends on the latch state, and at -10 mV the first decision went the wrong way (benches/comparator.sp, tt, schematic). Moving the StrongARM onto the NMOS next to vssa removed the large error. Even with tight solver tolerances, though, 0.1 mV inputs were then decided by the latch state rather than by their sign, while 0.3 mV inputs were right.

Two inverters now sit between each StrongARM output and the SR latch, so both latch nodes always see the same load. The comparator then resolves 0.1 mV of either sign after a preset of the opposite sign at tt, ss_cold and ff_hot.
