# Clock path stages and the cost per clock period

With a level shifter on every digital input, each clock edge crossed nine switching nodes between the clk pin and the comparator's sampling clock: the stop NAND and the stop inverter on vddd, the level shifter's own input inverter (a second inversion after the stop inverter), its cross-coupled pair and its two buffers, then the comparator's power-down NAND and its clock buffer. The clock was gated by pd twice, once on each side. The sampling clock rose 0.49 ns after the pin's edge at tt, against 0.12 ns at commit 60ae26f, whose comparator took the pin directly, so the StrongARM's decision and reset no longer fell inside the timepoints that the pin's own edge already costs. In one window of the sine deck at tt, the whole modulator took 1.72 times the process CPU per clock period of commit 60ae26f, with 186 accepted and 69 rejected timepoints per period against 139 and 45.

## Fix

The clock now reaches the comparator through the clock shifter (cells/clock_shifter.sp), which gates it once, on the logic side. The stop NAND on vddd gives clock_gated_b. The shifter's pull-down is driven by clk_in itself, in series with a device gated by the inverted pd_in, so that the stop and the shift share one stage and the sampling edge crosses one gate on each supply. Its load is switched off by the shifter's output once the clock is high, so neither state has a conducting path. The output is a NOR of clock_gated_b and the shifted node, whose series PMOS gated at VDDA level blocks the path that a PMOS gated from vddd alone would leave when vddd sits 0.36 V below VDDA. This driver is the sampling clock itself, so the comparator's power-down gate and clock buffer are gone. With the clock held low the StrongARM rests in reset and draws no current, and pd still clears the retiming slave.

The vddd-side devices that sit off across the logic supply in power-down use L = 0.18 um, and the power-down inverter's PMOS L = 0.5 um.

## Delay and current of the clock path

The figures below are hand runs of benches/clock.sp on the schematic (clock shifter, comparator and DAC, with the clock through two kit inverters). The version before the fix is the same deck with the stop gate, the level shifter and the former comparator in place of the clock shifter and the comparator. The sampling clock is timed from the pin's edge to its own mid-swing, and the DAC edge from the pin's rising edge to the differential first DAC's zero crossing, both averaged over 32 periods. The power-down current is that of the clock path alone, from VDDA and vddd together, with the pin clock running.

| Corner | VDDA, vddd (V) | Sampling clock, rise and fall, before (ns) | After (ns) | DAC edge, before (ns) | After (ns) | Power-down current, before (nA) | After (nA) |
|---|---|---|---|---|---|---|---|
| tt | 1.8, 1.8 | 0.494, 0.411 | 0.103, 0.098 | 2.455 | 2.045 | 3.3 | 4.9 |
| ss_cold | 1.62, 1.62 | 0.762, 0.626 | 0.164, 0.138 | 3.529 | 2.908 | 0.35 | 0.50 |
| ff_hot | 1.98, 1.98 | 0.370, 0.320 | 0.086, 0.084 | 2.035 | 1.749 | 379 | 28.7 |
| ff_hot_split_low_logic | 1.98, 1.62 | 0.399, 0.365 | 0.108, 0.116 | 2.067 | 1.767 | 214 | 48.3 |
| ff_hot_split_high_logic | 1.62, 1.98 | 0.466, 0.381 | 0.096, 0.078 | 2.770 | 2.398 | 372 | 8.3 |
| ss, -40 C | 1.98, 1.62 | 0.556, 0.506 | 0.133, 0.147 | 2.171 | 1.745 | 0.36 | 0.49 |

At 60ae26f the same deck, with its comparator and DAC driven from the pin, reads 0.120 and 0.126 ns for the sampling clock and 2.207 ns for the DAC edge at tt. The excess loop delay therefore falls by 0.41 ns at tt (from 0.079 to 0.065 of a period), 0.62 ns at ss_cold and 0.29 ns at ff_hot. The model's edges run now takes the clock through the clock shifter, and reads a DAC edge 2.038 ns after the pin at tt against 2.060 ns before, because it used to drive the comparator's clk pin directly and left out the stop gate and the level shifter.

Between edges the clock shifter draws leakage only. At ff_hot that is 568 nA with the clock high and 72 nA with it low, most of it in the stop NAND's PMOS while the clock is high. The powerdown bench reads the same VDDA current as before the fix (4.036 against 4.033 uA at ff_hot, 4.051 against 4.033 uA at ff_hot_split_low_logic and 2.493 against 2.507 uA at ff_hot_split_high_logic, schematic with integrator1 extracted), and the clock-stop gates no longer draw 0.35 uA from vddd at ff_hot.

The saving of the logic-side stop itself is 2.7 uA from VDDA at ff_hot: the powerdown bench on the version before the fix reads 4.03 uA, and 6.78 uA with the stop taken out of the clock's path (schematic, integrator1 extracted).

## Cost per clock period

Each version ran one window of 128 periods at tt after 4 us of settling, in a variant of the sine deck that signoff generates (`signoff sim signoff/tonebit.toml sine --corner tt --samples 0`), with the same input, options and truncation control. ngspice stopped at the start of the window and resumed, and the process CPU (user and system) was read from the process at both points. The runs of one batch ran side by side, and the CPU of different batches differs by up to 40% on this shared machine, so compare ratios within a batch and iterations across batches.

| Batch | Version | CPU per period (s) | Ratio to 60ae26f | Accepted, rejected timepoints per period | Iterations per period |
|---|---|---|---|---|---|
| 1 | 60ae26f | 0.626 | 1 | 138.7, 44.8 | 737 |
| 1 | before the fix | 1.079 | 1.72 | 186.1, 69.1 | 1015 |
| 2 | clock shifter | 0.793 | 1.40 | 152.5, 48.6 | 783 |
| 2 | the same with the pin wired to the comparator | 0.645 | 1.14 | 134.5, 45.1 | 706 |
| 2 | 60ae26f | 0.566 | 1 | 138.7, 44.8 | 737 |
| 3 | clock shifter, with the tap load drawn end to end and the power-down switches | 0.760 | 1.32 | 152.2, 48.3 | 781 |
| 3 | 60ae26f | 0.576 | 1 | 138.7, 44.8 | 737 |

The timepoints from 0.5 to 1.5 ns after the rising edge fell from 27.3 to 17.0 per period (13.1 at 60ae26f), and those from 15.75 to 16.5 ns, at the falling edge, from 37.6 to 24.0 (20.2).

Other forms of the shifter cost more or the same. With a full cross-coupled pair, whose second pull-down took clock_gated_b, and an output NOR of 4 um PMOS at L = 0.18 um, a period took 820 iterations (sampling clock 0.15 ns after the pin at tt). With the shifter as built and that NOR it took 785 (0.14 ns), and a load twice as wide or a 4 um PMOS on the shifted node alone left it at 781 and 782.

The CPU budget of the architecture (section Budgets), a cost per period at or below that of 60ae26f, is not met, and the clock path alone cannot meet it. Even with the pin wired straight to the comparator, which no shifter can beat, a period costs 1.14 times as much, although it takes fewer iterations than 60ae26f. Each iteration costs more because the netlist is larger: 326 transistors against 272 in the modulator (30 in the pd, rst and gcen shifters, 12 in the clock shifter, 12 more in integrator1's extraction, and the split second OTA load and the dummy load on qb, less 10 in the comparator), 2142 equations against 1767, and 1545 capacitors against 1129, most of them the extraction's coupling between the tap load's inner nodes. Device evaluation is two thirds of the analysis time, and it grows with the transistor count.

Batch 3 ran the modulator with the tap load drawn as two lines joined end to end, so that its inner nodes have no channel tracks, and with the switches that open the resonator and the tap load and hold the shorted integrators in power-down. The extraction then holds 1294 capacitors instead of 1493, and the modulator 344 transistors and 1346 capacitors. Per iteration the load time was 1.26 times and the factor time 1.31 times that of 60ae26f (ngspice's `rusage all` over the whole run), so the cost per period stays 1.32 times as high. The three attempts (the clock shifter with a full cross-coupled pair, the clock shifter as built, and the resistor lines drawn end to end) leave the cost per period above that of 60ae26f, and it stays an open item of the CPU budget.

## DAC edges and the model

The model bench reads 71.1, 70.2 and 69.6 dB at tt, ss_cold and ff_hot, against 70.4, 69.8 and 69.0 dB before the fix, with DAC edge differences of 0.37, 4.14 and 0.26 ps (schematic, integrator1 extracted). Over 30 mismatch samples at ss_cold it reads 68.9 to 70.6 dB (mean 69.8) and edge differences of 0.02 to 12.7 ps, against 14.5 ps at most before.

The 4.14 ps at ss_cold is the timestep, not the circuit. With reltol 1e-4 in the same edges run, the falling edge leads the rising one by 1.8 ps after the fix and by 1.7 ps before it.
