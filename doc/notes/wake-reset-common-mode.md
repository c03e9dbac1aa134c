# The first OTA's common-mode loop rails during the reset hold at ss_cold

The wake row failed at ss_cold once integrator1 was simulated from its extracted netlist: integrator1's output common mode took 2.13 us from pd release to stay within 1%, against 2 us. The schematic gives 1.80 us at the same corner, and gave 1.68 us before the common-mode pairs were widened for tail headroom (doc/notes/ota-common-mode-tail-headroom.md). Both runs are `signoff sim signoff/tonebit.toml wake --corner ss_cold`, the second with `--schematic`.

A hand run of the wake deck at ss_cold (schematic) with ota1's inner nodes saved shows the cause. While rst is high, the reset switches tie each output to its summing node, and the resistors hold that node near the input common mode. For the first 0.75 us the bias is still rising, the common-mode amplifier's tail carries almost nothing, and pg rests at vdda, so the PMOS loads are off. When the bias arrives, the input pair's tail pulls the shorted outputs down with no load current against it: the output common mode falls from 0.81 V to 0.46 V, the pair's tail drops to 30 mV and the amplifier's tail to 0.2 V. The loop only recovers after rst falls at 1.5 us, with an overshoot to 0.89 V, and the extracted integrator, whose pg and output nodes carry the drawn wiring, recovers about 0.3 us later.

| Time after pd release (us) | rst | pg (V) | output CM (V) | input pair tail (V) |
|---|---|---|---|---|
| 0.5 | high | 1.62 | 0.69 | 0.69 |
| 1.0 | high | 1.62 | 0.76 | 0.47 |
| 1.25 | high | 1.42 | 0.48 | 0.06 |
| 1.5 | low | 0.80 | 0.89 | 0.24 |
| 2.0 | low | 0.75 | 0.81 | 0.14 |

The plan holds rst for 48 cycles so that the common-mode loops settle before the loop starts, but at ss_cold ota1's loop has not settled by then. The fix belongs to ota1 or to the reset scheme (a load path that keeps pg in range while the bias rises, or a reset that does not pin the output common mode), and is not made yet. The row stays listed in signoff/pending with its figure.
