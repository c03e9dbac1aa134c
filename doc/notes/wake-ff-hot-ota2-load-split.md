# Wake at ff_hot missed with the second OTA's load split

With half of the second OTA's load held by a fixed mirror, the wake bench at ff_hot read 4.38 us against the specification's 2 us (hand run, integrator1 extracted). The reference current settled in 0.13 us, but after the wake-up at +0.75 FS both output common modes kept wandering by about 1% with the bitstream, and y2's common mode sat 32 mV above vcm. The same circuit with the earlier second OTA gave 0.83 us in the same bench and corner.

The common-mode loop now steers only part of the load, so its gain is lower and the common-mode error that the large differential swing at +0.75 FS makes is larger. Steering two thirds of the load (32 um on pg, 16 um fixed) still read 2.60 us.

This is not fixed yet. The stability margin at 1.98 V and the wake at ff_hot pull the common-mode loop's gain in opposite directions, so the next step is to keep the whole load on pg and move the load-gate pole instead (a smaller common-mode diode with a shorter load, or a zero in the loop), checked by the stability bench at the sixteen crossings and the wake bench at ff_hot.

With the matched DAC edges (doc/notes/dac-edge-asymmetry.md) the same split load reads 0.83 us in the wake bench at ff_hot (hand run, integrator1 extracted). The unequal edges of the old comparator had kicked both output common modes at every transition, and the split loop's lower gain let that kick through. The half split stays.
