# The integrators' bias mirrors charged too slowly on a wake-up

The wake row failed at ss_cold once integrator1 was simulated from its extracted netlist: integrator1's output common mode took 2.13 us from pd release to stay within 1%, against 2 us. The schematic gave 1.80 us at the same corner, and 1.68 us before the common-mode pairs were widened for tail headroom (doc/notes/ota-common-mode-tail-headroom.md). All runs are `signoff sim signoff/tonebit.toml wake --corner ss_cold`, with `--schematic` for the schematic.

A hand run of the wake deck at ss_cold (schematic) with ota1's inner nodes saved showed pg resting at vdda, with the PMOS loads off, for the first microsecond after pd release, although vcm was already at 0.81 V and the reference current had settled. The common-mode pair's tail (ctail) sat at 0.5 to 0.65 V, so its mirror carried almost no current. Then the input pair's tail turned on, pulled the outputs down with no load current against them, and the output common mode fell to 0.46 V before the loop recovered after rst fell at 1.5 us.

| Time after pd release (us) | pg (V) | ctail (V) | output CM (V) |
|---|---|---|---|
| 0.4 | 1.62 | 0.51 | 0.70 |
| 0.9 | 1.62 | 0.61 | 0.75 |
| 1.15 | 1.64 | 0.23 | 0.60 |
| 1.275 | 1.34 | 0.23 | 0.46 |
| 1.525 | 0.80 | 0.18 | 0.87 |

The cause is the bias node of each integrator. In power-down it discharges, and on a wake-up the 4.8 uA from the bias block had to charge the gates of ota1's 249-unit tail, its 63-unit common-mode tail and the gmc tails, about 20 pF, before any of these mirrors conducted. At ss_cold the reference is about 3.4 uA, so this took about a microsecond. The second wake-up of the bench, after only 1 us of power-down, was fast because the node had not discharged.

A reset that shorts the outputs together and the summing nodes together, instead of each output to its summing node, was tried first (schematic, ss_cold). It gave 1.84 us, because the collapse comes from the bias and not from the reset switches, and it was dropped.

| Bias fed to each integrator | Mirror units in the bias block | Wake at ss_cold (us) | Worst gain_boost at ss_cold, 100 samples (dB) |
|---|---|---|---|
| 4.8 uA, four output units (before) | W = 2 um, L = 4 um | 1.80 schematic, 2.13 extracted | 10.12 |
| 19.2 uA, sixteen output units | W = 2 um, L = 4 um | 2.30 schematic | |
| 19.2 uA, sixteen output units | W = 1 um, L = 2 um | 1.37 schematic | 8.87, three samples under 10 dB |
| 9.6 uA, eight output units | W = 2 um, L = 4 um | 1.59 schematic, 1.78 extracted | 10.83 |

Sixteen long units loaded pgate so much that the reference itself took 2.2 us to settle. Short units kept pgate light, but their larger mismatch moved the transconductors' bias and with it x, so the gain boost fell under its limit in three of 100 samples. The fix taken feeds integrator1 9.6 uA from eight long output units into eight diode units, so every mirrored current is unchanged. Eight units in integrator2 too cost its OTA's common-mode loop 3.6 deg of margin at ff_hot (43.8 deg on the extracted netlist against 47.4 deg with four units, stability at ff_hot), below the 45 deg limit, so integrator2 keeps 4.8 uA from four units. The fix costs 4.8 uA more supply current. The gain figures come from `signoff sim signoff/tonebit.toml int1_gain int2_gain --corner ss_cold --samples 100` on the extracted integrator1 with both integrators at 9.6 uA, and the extracted wake figures from the wake bench on the same netlist.
