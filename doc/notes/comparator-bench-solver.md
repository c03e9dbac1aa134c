# Comparator bench solver settings

Two bench problems hid the comparator's behaviour. First, ngspice stopped with "Timestep too small" at 968.75 ns, on a clock edge that the gate held off. The failure followed the print step rather than the circuit (50 ps failed, 0.1 ns ran), so the bench uses 0.1 ns.

Second, with the default tolerances, decisions at 0.1 and 0.3 mV alternated from one edge to the next although the input held still. With reltol = 1e-5 the same circuit decided every edge correctly, so the error was the solver's. The bench sets reltol = 1e-4 and vntol = 1e-7, which gives the same decisions and makes the run about 40% longer.
