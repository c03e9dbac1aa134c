# Wake at ss, 125 C, 1.62 V with low passives missed by the transconductors' common-mode outputs

At ss, 125 C and 1.62 V with res and cap low (ss_hot_rclow), the output common modes of both integrators took 2.34 to 2.46 us to come within 1% after pd fell, against the specification's 2 us. These figures come from `python3 -m tonebit.settle` on 10 us wake-ups from a settled power-down at 0, +0.75, -0.75 and -0.375 FS (hand runs, integrator1 extracted, the other blocks from their schematics). The reference current settled in 0.53 us.

## Cause

Each gmc unit's common-mode output pg rests near vdda in power-down, and its working point at this crossing is 0.59 V in integrator1 and 0.52 V in integrator2. Once the bias was up, about 0.7 us after pd fell, pg had to slew about 1 V on the common-mode amplifier's sub-uA tail into about 1 pF. Integrator1's gmc1 pg was still 0.35 V above its working point when rst fell 1.5 us after pd. While pg was high, the gmc loads were nearly off, and the gmc tails pulled the summing nodes 4 to 7% below their final value, through the weak reset switches. y1 moved the other way by about a third of their error, because ota1's tail has little headroom at this crossing (0.14 V). After the reset opened, the transconductors' own common-mode loops, with a time constant near 0.5 us here, took another 0.5 to 1 us to bring the summing nodes back.

## Fix

A switch in each gmc unit (xm19, lvt, W = 1 um, L = 0.15 um) joins pg to the amplifier's diode while rst is high. In power-down rst is high as well, so the switch is already closed when the bias starts. With pg on the diode, the two diodes carry the whole common-mode tail, and each load mirrors half of it, which is about what the loads carry at balance, so the loads are on through the reset and the gmc tails no longer pull the summing nodes down. When the reset opened, gmc1's pg in integrator1 was 0.21 V above its working point (0.37 V before) and integrator2's 0.08 V (0.34 V before), in the zero-input runs with the switch added to the old extracted netlist by hand. Once rst is low, the switch's gate sits at vssa, below both of its terminals, and the loop is the one that the stability bench judges.

A regular-threshold switch of minimum size (W = 0.42 um) stayed nearly off. Its source sat near 0.8 V, and body effect at ss took its threshold close to its 0.8 V of gate drive. pg then stayed 0.1 to 0.3 V above the diode through the reset, and y1 settled in 1.69 us.

The switch sends rst to every gmc unit, and in integrator1's layout the rst track runs beside ibias along the whole of ota1, with 74 fF between them. At rst's fall that coupling kicks y1's common mode by about 5% for one clock period at tt, which takes the wake at tt from 1.12 us to 1.62 us (hand runs), still under 2 us. Placing the reset switches before the bias diodes gave rst the top channel's first track, beside pd, with 0.7 fF to ibias, and the wake at tt read 1.10 us. That order was left out. It also moved the summing and output nets' couplings (ibias to sump 104 fF against 1.5 fF to sumn, and sumn to outn 104 fF against 1.4 fF from sump to outp, both gone), so the model bench at ss_cold read integrator1's DAC and input rates 1.8% lower. The sine scatter's chance of a miss then rose from 2.4% to 3.21% over 200 seeds (CI run of 4e474f1), and from 2.68% to 3.58% over seeds 201 to 1200 (hand runs). That is a listed miss in signoff/pending made worse by over a tenth. With the old order and the switches drawn, the model bench at ss_cold reads 4.672e6 per second against 4.673e6 before, and a 2.31% chance of a miss (hand run).

## Bench

The wake bench's first wake-up starts from the operating point in power-down, and its second starts after only 1 us of power-down, when pg has hardly moved from its working point. On the old circuit at this crossing, the bench read 1.98 us, with zero input for the first wake-up. The first wake-up is now at +0.75 FS and the zero-input wake-up comes second. With this order the bench reads 2.12 us on the old circuit at this crossing. The row wake_passives_low_hot in signoff/crossings.toml holds the crossing to 2 us.

## Result

With the old track order and the switches drawn, the wake bench reads 1.57 us at ss_hot_rclow and 1.62 us at tt (hand runs, integrator1 extracted). The 10 us wake-ups from a settled power-down at ss_hot_rclow read 1.58 to 1.60 us at 0, +0.75, -0.75 and -0.375 FS. Those runs had the switches added to the old extracted netlist by hand, without the drawn rst wiring. The wake figures at every corner come from the CI run named in the README.
