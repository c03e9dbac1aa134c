# KLU with device bypass found a false power-down state

With `.options klu bypass=1`, powerdown at ss, 125 C and 1.98 V (crossings configuration, extracted integrator1) read 13.9 uA from VDDA and 10.0 uA from the input, against 0.11 and 0.07 uA with either option alone. The operating point had started from ib1 at 0.81 V instead of 6 mV, with both integrators' tails conducting, after ngspice's dynamic gmin stepping failed and true gmin stepping ended on that point. The transient then stayed there for the whole 3 us.

The state is not a solution of the circuit: with KLU alone and a nodeset that starts ib1 at 0.81 V, the operating point and the transient return to 0.11 uA. With bypass, a device whose voltages move by less than the tolerance keeps its last currents and conductances, so the false point was never corrected.

Bypass had cut the load time of the whole-modulator benches by a third (doc/notes/dac-edge-truncation-error.md). It is dropped from every deck, and the decks keep KLU, which gives the same power-down currents as the default solver.

## The sine deck takes bypass again

The sine runs reached their 60-minute guard on a machine 2.1 times slower than the one that set it (doc/notes/ci-budget.md). The sine deck alone now runs with `.options xtrtol=1 klu bypass=1`. Its false-state risk is the one above: an operating point in power-down that bypass does not correct. The sine judges a record that starts 256 clock periods after pd falls, when every device of the modulator has moved far beyond the bypass tolerance and been evaluated afresh, so a false power-down state cannot reach the figure. The powerdown, wake and power decks, which judge power-down or the release itself, and dc_transfer, which passes through power-down between its levels, keep KLU without bypass.

The first 8 us of the sine deck (256 clock periods, wake included, integrator1 extracted), each pair of runs side by side on one machine with signoff's start-up file, and the DAC edge taken as the zero crossing of d1p - d1n after the sampling clock's rising edge, over the edges after 2 us:

| Corner | Bypass | Process CPU (s) | Iterations | Matrix load (s) | DAC edge delay, rising / falling (ps) | Edge spread, rising / falling (ps rms) |
|---|---|---|---|---|---|---|
| tt | no | 450.3 | 197891 | 323.1 | 1942.8 / 1941.7 | 0.52 / 0.61 |
| tt | yes | 327.4 | 196938 | 214.5 | 1942.8 / 1941.7 | 0.47 / 0.58 |
| ss_cold | no | 460.4 | 213995 | 331.5 | 2746.6 / 2745.6 | 2.96 / 2.90 |
| ss_cold | yes | 337.7 | 209331 | 218.4 | 2746.6 / 2745.1 | 3.18 / 2.18 |

Bypass cuts the process CPU by 27% at both corners, with the edge delays the same to 0.5 ps and their spread the same within the scatter of about 50 edges. Setting bypass from the control section after the operating point (`option bypass=1` while the run is stopped, then `resume`) did not take effect: the same CPU and iterations as without it.
