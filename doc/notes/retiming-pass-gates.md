# Retiming pass gates

In the first netlist of the retiming flip-flop, the pass-gate lines gave the data net as the gate and the clock as the source. q then never followed the SR latch, and the master nodes sat at 1.67 V and 0.34 V (benches/comparator.sp, tt, schematic). The pass gates are now written drain, gate, source like every other device. The slave also takes its data from static inverters on the master nodes, so that opening the slave never shares charge with a master node that only a keeper holds.
