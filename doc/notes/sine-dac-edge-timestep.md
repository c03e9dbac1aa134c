# Unresolved DAC edges added white noise to the simulated spectrum

The first sine runs at tt (schematic) gave 48 dB SNDR with ngspice's default timestep control and a 0.5 ns maximum step, and 36.7 dB with trtol = 7 and a 1 ns maximum step (2048-point record). The in-band floor was flat instead of rising with frequency, which points at an error that the loop does not shape.

The DAC edges are internal events about 2 ns after each clock edge, so no source breakpoint falls on them, and the timestep there was 0.2 to 0.3 ns. Measured against the clock, the DAC edges then moved by 60 to 130 ps rms from cycle to cycle. With a 50 ps maximum step they moved by less than 1 ps, so the spread came from the simulator, not from the circuit. The charge that the first integrator takes from each DAC pulse followed that spread.

The sine bench now places timestep breakpoints every 50 ps from 1.5 to 3.3 ns after each clock edge, through pulse sources that load only a resistor. The edge spread falls to about 11 ps rms, and the same circuit gave 59.0 dB instead of 36.7 dB at tt (2048-point record). Forcing a small step everywhere gave the same accuracy at five to eight times the CPU time.
