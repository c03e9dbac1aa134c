# Batch mode measured the .meas lines a second time

To print its process CPU after the analysis, every deck now runs its transient from a .control section. The first dc_transfer run of that kind (tt, mismatch sample 1, hand run) printed y1_peak_v = 0.2989 after the transient and then `y1_peak_v = failed`. In batch mode ngspice evaluates the netlist's .meas lines again once the control section ends, and the second pass failed the measure that takes `param=` from the others. The first trial of the control section also printed nothing for the levels it ran, because `$&u1` needs the parameter as a vector (`.csparam`).

## Fix

Each deck that keeps .meas lines in its netlist and runs its analysis from a .control section (sine, dc_transfer, power, powerdown, logic_check) ends that section with `quit`, after `rusage all` and the CPU line, so the .meas lines are measured once. dc_transfer passes its levels to the control section with `.csparam`. A deck that runs its .tran from the netlist and a .control section with `run` as well would simulate twice, which a small test deck showed (two analysis totals and twice the CPU), so no deck keeps both.
