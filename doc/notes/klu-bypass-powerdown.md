# KLU with device bypass found a false power-down state

With `.options klu bypass=1`, powerdown at ss, 125 C and 1.98 V (crossings configuration, extracted integrator1) read 13.9 uA from VDDA and 10.0 uA from the input, against 0.11 and 0.07 uA with either option alone. The operating point had started from ib1 at 0.81 V instead of 6 mV, with both integrators' tails conducting, after ngspice's dynamic gmin stepping failed and true gmin stepping ended on that point. The transient then stayed there for the whole 3 us.

The state is not a solution of the circuit: with KLU alone and a nodeset that starts ib1 at 0.81 V, the operating point and the transient return to 0.11 uA. With bypass, a device whose voltages move by less than the tolerance keeps its last currents and conductances, so the false point was never corrected.

Bypass had cut the load time of the whole-modulator benches by a third (doc/notes/dac-edge-truncation-error.md). It is dropped from every deck, and the decks keep KLU, which gives the same power-down currents as the default solver.
