# Comparator leakage in power-down

With every logic PMOS at L = 0.15 um, the comparator drew 1.3 uA in power-down at ff_hot (benches/comparator.sp, schematic). The current came from the PMOS that sit off with the full supply across them while the clock is gated: the clock buffer, the SR latch, the retiming flip-flop, the output inverters and the power-down inverter.

Those devices now use L = 0.2 um (0.5 um in the power-down inverter). The same bench now gives 12 nA at ff_hot.
