# tonebit

tonebit is a second-order, single-bit, continuous-time delta-sigma modulator for the rail and load-current telemetry of a power-management chip on SKY130. It converts a differential input in a 250 kHz band at a 32 MHz clock (oversampling ratio 64), and a sinc3 decimator by 64 turns its bitstream into 20-bit words at 500 kS/s. Full scale (FS) is the swing of the inverter DACs, which run from VDDA, so the converter is ratiometric and every input is stated as a fraction of full scale.

Both RC integrators use single-stage OTAs of only 30 to 35 dB DC gain in their loaded integrators. Each carries a compensating transconductor (gmc), a cross-coupled pair on the summing nodes with its own common-mode feedback, that returns a current opposite to the summing node's conductance G and so cancels the leak that the low gain causes. The integrator's DC gain rises by G/(G - gc), and the net output conductance (G - gc)/A stays positive as long as gc < G. The ratio x = gc/G is set by construction: the gmc units run at the current density of the beta-multiplier reference, whose resistor is the same res_high_po as the integrators' resistors, so gc follows 1/R over process and temperature.

```
          Rin1          C1 (rst, pd short)   R2            C2 (rst, pd short)
 inp/inn --/\/\--+------||------+       +---/\/\--+-------||------+
                 |              |       |         |               |
          Rdac1  +---[ota1]-----+-------+  Rdac2  +----[ota2]-----+--[comparator]--+--> dout
 d1n/d1p --/\/\--+   [gmc x3]     y1     d2n/d2p --/\/\--+ [gmc x1]   y2   clk, 2 ns   |
                                                                          retiming     |
          d1p/d1n, d2p/d2n <------------[ dac, both devices off in pd ]<---------------+
          bias: beta multiplier, start-up, power-down, vcm divider      logic: pd sync, wake count, sinc3
```

You need these tools on the machine: ngspice 45, Icarus Verilog, Magic, Netgen, Python 3.11 with pip, GNU make, the sky130A PDK under $PDK_ROOT, OpenROAD and Yosys with the OpenROAD flow scripts under $FLOW_HOME, and `signoff`, the project's sign-off command. `make picture` also needs a Python with KLayout's module, given as $PYTHON_EXE. The README's two commands install the Python packages they need. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure left is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make run` | converts a -6 dBFS sine at typical and writes its spectrum to build/run/spectrum.png |
| `make test` | runs what CI runs: the pytest tests of the measurement code, then `signoff run` on every configuration in signoff/ |
| `make decimator` | runs the decimator's self-checking testbench and reset test in Icarus and prints checks, failures and reset_unknowns |
| `make layout` | draws integrator1 with Magic (build/layout/integrator1.gds) and extracts it for the benches (build/layout/integrator1.spice) |
| `make mismatch` | runs int1_gain and int2_gain over 100 mismatch samples at ss_cold and 30 at tt and ff_hot, outside CI, and prints every miss and the tails |
| `make picture` | renders the integrator1 layout to doc/integrator1_layout.png |
| `make sweeps` | runs the model's SNDR against input level, SNDR and DC error against the first integrator's gain, and SNDR over mismatch samples, outside CI, from the model bench's parameter files, into build/sweeps (doc/model.md) |
| `make flow` | takes tonebit_dig through the stock OpenROAD flow on sky130hd and prints its route violations and its worst slack at the slow and fast corners (doc/flow.md) |

## Blocks

Each block is a hand-written SPICE subcircuit in cells/, with the reason for each size beside the device. Schematics carry junction areas and estimated wire loads (capacitors marked "wire load estimate").

| Block | File | Ports | Contents |
|---|---|---|---|
| tonebit | cells/tonebit.sp | inp inn clk pd rst gcen dout vdda vssa | the modulator |
| integrator1 | cells/integrator1.sp | inp inn dacp dacn tapp tapn outp outn vcm ibias gcen rst pd vdda vssa | Rin1 = Rdac1 = 104 kOhm, C1 = 1.8 pF, reset switches, ota1, three gmc units, the first tap of each Rdac1 string from the DAC end as tapp and tapn, 1.81 MOhm between the first input taps to match the resonator's load |
| integrator2 | cells/integrator2.sp | inp inn dacp dacn outp outn vcm ibias gcen rst pd vdda vssa | R2 = 125 kOhm, Rdac2 = 354 kOhm (c = 0.35), C2 = 1 pF, narrow resistors, reset switches, ota2, one gmc unit |
| resonator | cells/resonator.sp | inp inn outp outn vssa | 906 kOhm of narrow res_high_po per side from y2 into integrator1's taps, crossed like the first DAC, g = 0.023 (doc/model.md) |
| ota1, ota2 | cells/ota1.sp, cells/ota2.sp | inp inn outp outn vcm ibias pd vdda vssa | lvt NMOS pair, lvt PMOS current-source loads, res_high_po common-mode sense with bypass capacitors and power-down switches, 300 uA (ota1) and 100 uA (ota2) tails |
| gmc | cells/gmc.sp | p n vcm ibias en vdda vssa | cross-coupled lvt pair at the reference density, tail, long PMOS loads, five-transistor common-mode loop |
| comparator | cells/comparator.sp | inp inn clk pd q qb vdda vssa | clock gated by pd, StrongARM, NAND SR latch, master-slave retiming flip-flop on a 2 ns delayed clock whose master captures one bit, q and qb from the two nodes of its slave |
| dac | cells/dac.sp | q qb pd d1p d1n d2p d2n vdda vssa | inverter drivers with separately driven gates, high impedance in pd |
| bias | cells/bias.sp | pd ib1 ib2 vcm vdda vssa | beta multiplier with res_high_po, start-up, power-down, 9.6 uA (ib1) and 4.8 uA (ib2) outputs, switched vcm divider |
| tonebit_dig | rtl/tonebit_dig.sv | clk enable bitstream pd rst data[19:0] valid | pd synchroniser, 48-cycle reset count, sinc3 by 64 (see doc/logic.md) |

gcen enables every transconductor and is a test mode: with gcen low the integrators run uncompensated. In power-down the bias, OTAs and transconductors carry no current, the comparator's clock is gated at its first gate, both devices of every DAC driver are off, and the integrating capacitors are shorted, so every node joined by resistors rests at the input common mode.

## Layout

integrator1 is drawn by layout/integrator1.tcl, a Magic script that places the kit's device generators in one row at explicit coordinates and takes every terminal by a straight metal2 line to its net's metal3 track in a channel above or below the row. ota1's input and load pairs are split into A B B A halves between dummies, and Rin and Rdac are interleaved in one resistor array between dummies. Every inner net's track carries a label with its flat schematic name (xota_tail, xgmc1_tail, sump), so that benches can probe it.

layout/extract.tcl extracts the drawn cell with every capacitance Magic finds, one subcircuit per placed device generator, and tonebit.extraction flattens it into build/layout/integrator1.spice. The parallel fingers of each multi-finger device become one line with nf, their summed width and their summed drain and source areas, as the schematic writes them, so that every net carries the junction area that is drawn and every device draws the mismatch of its whole area. Single-finger devices stay one line each. The coupling that Magic finds between a MIM capacitor's own plates is dropped, because the kit's model already holds it. The lines are sorted, so that two builds of one layout write the same bytes and every CI run of one commit simulates the same matrix (doc/notes/extraction-merged-junction-area.md, doc/notes/extraction-order.md). The configurations simulate this netlist through their extracted key, and signoff matches it against the schematic. Written finger by finger, the cell has 464 devices instead of 122, and the whole modulator takes three times as long to simulate.

![integrator1 layout](doc/integrator1_layout.png)

The picture is generated by `make picture`. signoff/integrator1.toml holds integrator1's DRC, LVS, the extracted gain bench and the planted layout fault (one gmc unit drawn with its cross-coupling uncrossed, which LVS must catch). integrator2, the comparator, the DAC and the bias are not drawn yet, so they are simulated from their schematics, and the transconductor schematic that integrator2 shares carries no wire-load estimate on its tail any more. Each gmc unit's cross-coupled pair is drawn as one device per side, not in common centroid, and the summing and output nets are not drawn as mirrored pairs, which signoff/pending lists.

## Results

The table gives each locked row of the specification at each corner as the CI run of commit b8206d4 printed them: `bash .ci/run` on a fresh clone of main with ../shared beside it and an empty HOME, on this project's 8-core machine, in 55.9 minutes. Every row below was met. The run ended in SIGNOFF FAIL only because signoff/pending still listed the sine's miss at ss_cold from the CI run before it, and signoff fails a pending row under which nothing fails; the row has since been removed. integrator1 is simulated from its extracted layout and every other block from its schematic, and the model takes its parameters from block runs of the same netlists. A range is over the mismatch samples, with their count in parentheses.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| sndr, model.sndr_db | at least 62 dB | 66.0 | 64.1 | 66.5 | model, CI |
| gain_boost, int1_gain.boost_db | at least 10 dB | 14.4 to 18.5 (10) | 12.4 to 16.9 (10) | 14.7 to 17.9 (10) | CI |
| net_conductance, int1_gain.g_net_ns | at least 0 nS | 40.6 to 63.2 (10) | 47.1 to 75.1 (10) | 49.4 to 69.1 (10) | CI |
| int2_net_conductance, int2_gain.g_net_ns | at least 0 nS | 113.3 to 137.4 (10) | 113.1 to 141.5 (10) | 127.6 to 146.6 (10) | CI |
| dc_transfer, worst error of a valid sinc3 word | at most 2% FS | 0.22 | 0.29 | 0.21 | CI |
| dc_transfer_mismatch | at most 2% FS | 0.27 to 0.54 (5) |  |  | CI |
| model_agreement, dc_transfer.model_gap_pct | at most 1.5% FS | 0.098 | 0.093 | 0.092 | model and transistors, CI (0.20 to 0.64 over the 5 samples at tt) |
| function_typical, sine.sndr_db | at least 62 dB | 66.7 |  |  | CI |
| function, sine.sndr_db | at least 62 dB | 66.7 | 64.3 | 67.6 | CI |
| power, analog VDDA power while converting | at most 1.7 mW | 0.98 |  |  | CI |
| powerdown, VDDA current in power-down | at most 5 uA | 0.098 | 0.012 | 2.0 | CI |
| wake, settling after pd release | at most 2 us | 1.13 | 1.62 | 0.87 | CI |
| int1_phase_margin | at least 60 deg | 92.3 | 92.3 | 92.4 | CI |
| int1_cm_phase_margin | at least 45 deg | 51.5 | 58.6 | 49.8 | CI |
| gmc1_cm_phase_margin | at least 45 deg | 67.1 | 67.6 | 68.0 | CI |
| int2_phase_margin | at least 60 deg | 91.0 | 91.3 | 90.9 | CI |
| int2_cm_phase_margin | at least 45 deg | 48.5 | 57.7 | 47.4 | CI |
| gmc2_cm_phase_margin | at least 45 deg | 77.3 | 77.5 | 78.6 | CI |
| startup, reference current after a 100 us ramp | at least 1 uA | 2.40 | 1.69 | 3.43 | CI |
| decimator_bench, decimator.failures | at most 0 | 0 | | | CI, Icarus |
| decimator_checks, decimator.checks | at least 1000 | 2009 | | | CI, Icarus |
| decimator_reset, decimator.reset_unknowns | at most 0 | 0 | | | CI, Icarus |
| decimator_route, flow.route_violations | at most 0 | 0 | | | CI, OpenROAD |
| decimator_setup_slack, flow.setup_slack_ns | at least 0 ns | 5.83 (slow corner) | | | CI, OpenROAD |
| decimator_hold_slack, flow.hold_slack_ns | at least 0 ns | 0.130 (fast corner) | | | CI, OpenROAD |

The decimator and flow rows hold at tt alone, because no SPICE corner bears on them; the flow runs its own slow and fast corners. The model's SQNR is 66.9, 63.9 and 66.5 dB at tt, ss_cold and ff_hot, and its noise part 73.3 dB at tt and 97.9 dB at ff_hot (at ss_cold it is not resolved against the quantization noise). Its noise figures are estimates from .noise (doc/model.md). The stretch rows are not met: the model's SNDR reaches 66.5 dB against 68 dB, and wake takes up to 1.62 us against 1 us. signoff/integrator1.toml and signoff/crossings.toml ended in SIGNOFF PASS in the same run, and all five planted faults were caught.

The transistor sine is one draw of a chaotic loop. The CI run of commit a8df427, with the same circuit, read 62.4, 61.6 and 69.2 dB, because every build of the layout writes the extracted netlist in another order (doc/notes/extraction-order.md), and the model's 65,536-point figure is the stable one (doc/notes/sine-ss-cold-margin.md). The datasheet (doc/datasheet.md) gives the IP's characteristics, curves and limits.

Other figures, each from one hand run of its bench on the schematic at tt on an earlier version whose comparator and DAC are the same as now: the comparator decides 1 mV in 0.58 ns and retimes its output 1.94 ns after the clock (comparator bench), and the DAC's on-resistance is at most 143 Ohm on the first outputs (dac bench).

## Simulation cost

The figures below are ngspice's total analysis time of each run, which .ci/run prints at its end, from the CI run of b8206d4, in which signoff ran the corners and samples side by side on 8 cores.

| Bench | Run | Time (s) |
|---|---|---|
| sine | one run of 4368 clock periods | 2323 (tt), 2375 (ss_cold), 2333 (ff_hot) |
| dc_transfer | one run of 1434 periods at trtol 2, or one mismatch sample | 555 to 599 |
| dc_transfer's model block runs | filter and edges, per run | about 45 |
| model | block runs at one corner | about 44 |
| stability | one run | 90 to 160 |
| wake | one run | about 135 |
| power | one run | about 90 |
| int1_gain, int2_gain | one mismatch sample | 1 to 2 |

The analysis times add up to 13597 s over 198 runs. The whole CI run took 55.9 minutes and 232.9 CPU-minutes (user and system time of .ci/run and its children). The CI of the main before the drawn integrator, run by the same command on the same machine in one session, took 58.7 minutes and 264.5 CPU-minutes, so this CI costs 88% of it with the model, the decimator bench and the OpenROAD flow (about 4 CPU-minutes) included, against the 75% aimed at, and the wall time is not within 30 minutes. The three sines take about 39 CPU-minutes each, not 20. signoff/pending lists the cost.

## Crossings

The three locked corners pair slow process with cold and low supply, and fast process with hot and high supply. The tables below give each block's shortest bench at the other crossings that the specification's ranges allow: ss and ff at 1.62 V and 1.98 V and at -40 C and 125 C with their own passives, and with the passives against the transistors (ss with res and cap low, ff with res and cap high). Every figure comes from one hand run at nominal values (no mismatch), with integrator1 extracted and the other blocks from their schematics, on the version just before this one, in which integrator2 also took 9.6 uA from eight bias units. That version's second OTA had 3.6 deg less common-mode margin at ff_hot than this one (stability at ff_hot, hand runs), so the int2_cm column is pessimistic by a few degrees. The corners are in signoff/crossings.toml, whose own rows hold the crossings where the integrators once stopped working, and the supply is set on the command line:

```
signoff sim signoff/crossings.toml int1_gain int2_gain stability startup powerdown bias --corner ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_rclow,ss_hot_rclow,ff_cold_rchigh,ff_hot_rchigh --at vdd=1.62
signoff sim signoff/crossings.toml int1_gain int2_gain stability --corner ... --at vdd=1.98
signoff sim signoff/crossings.toml startup powerdown bias --corner ... --at vdd=1.98 --at vddd=1.98
```

Give vddd with vdd for the decks that drive pd through kit inverters, because they take the logic supply from vddd, whose corner value is 1.62 V. With vddd at 1.62 V and vdda at 1.98 V the power-down switches are only partly off, and powerdown reads 35 uA at ff, 125 C.

Output CM is the first integrator's output common mode at balance, against vcm = vdd/2. ctail is the Vds of ota1's common-mode amplifier tail. The limits are the specification's: boost at least 10 dB, g_net above 0, integrator phase margin at least 60 deg and common-mode margins at least 45 deg.

| Crossing | Supply (V) | int1 boost (dB) | int1 g_net (nS) | int1 output CM (V) | ota1 ctail (V) | int2 g_net (nS) | int2 output CM (V) | PM int1, int2 (deg) | int1_cm, gmc1_cm PM (deg) | int2_cm, gmc2_cm PM (deg) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, rc high | 1.62 | 13.2 | 70 | 0.808 | 0.159 | 134 | 0.808 | 92.3, 91.3 | 58.6, 67.6 | 53.9, 77.6 | pass |
| ss, -40 C, rc high | 1.98 | 15.9 | 49 | 0.990 | 0.308 | 118 | 0.990 | 92.2, 91.0 | 48.9, 65.4 | 39.0, 76.3 | fail, int2_cm 39.0 |
| ss, 125 C, rc high | 1.62 | 14.5 | 56 | 0.811 | 0.176 | 120 | 0.809 | 92.4, 91.4 | 62.5, 66.4 | 59.4, 77.2 | pass |
| ss, 125 C, rc high | 1.98 | 16.2 | 43 | 0.994 | 0.323 | 109 | 0.994 | 92.3, 91.2 | 50.0, 65.1 | 43.7, 76.7 | fail, int2_cm 43.7 |
| ff, -40 C, rc low | 1.62 | 14.1 | 81 | 0.808 | 0.170 | 157 | 0.808 | 92.3, 90.8 | 54.6, 69.6 | 48.6, 78.6 | pass |
| ff, -40 C, rc low | 1.98 | 16.9 | 55 | 0.990 | 0.318 | 138 | 0.990 | 92.2, 90.6 | 47.6, 67.7 | 39.3, 77.4 | fail, int2_cm 39.3 |
| ff, 125 C, rc low | 1.62 | 14.0 | 81 | 0.810 | 0.174 | 154 | 0.807 | 92.6, 91.1 | 59.8, 69.2 | 55.4, 78.9 | pass |
| ff, 125 C, rc low | 1.98 | 15.5 | 64 | 0.994 | 0.320 | 139 | 0.994 | 92.4, 90.9 | 49.5, 68.0 | 43.8, 78.6 | fail, int2_cm 43.8 |
| ss, -40 C, rc low | 1.62 | 12.2 | 105 | 0.807 | 0.135 | 185 | 0.806 | 92.4, 90.9 | 59.5, 70.6 | 54.8, 80.2 | pass |
| ss, -40 C, rc low | 1.98 | 14.3 | 79 | 0.989 | 0.283 | 166 | 0.989 | 92.2, 90.7 | 47.5, 68.7 | 40.7, 79.3 | fail, int2_cm 40.7 |
| ss, 125 C, rc low | 1.62 | 12.8 | 96 | 0.802 | 0.133 | 178 | 0.789 | 92.6, 91.1 | 67.3, 69.0 | 71.1, 79.0 | pass |
| ss, 125 C, rc low | 1.98 | 14.0 | 78 | 0.993 | 0.276 | 162 | 0.992 | 92.4, 90.9 | 50.1, 68.1 | 47.1, 79.2 | pass |
| ff, -40 C, rc high | 1.62 | 15.5 | 51 | 0.809 | 0.193 | 113 | 0.809 | 92.2, 91.2 | 54.5, 66.9 | 47.0, 75.9 | pass |
| ff, -40 C, rc high | 1.98 | 19.4 | 31 | 0.990 | 0.343 | 97 | 0.990 | 92.1, 91.0 | 49.0, 64.6 | 38.1, 74.5 | fail, int2_cm 38.1 |
| ff, 125 C, rc high | 1.62 | 15.7 | 47 | 0.813 | 0.217 | 104 | 0.812 | 92.4, 91.3 | 57.0, 67.0 | 51.6, 77.3 | pass |
| ff, 125 C, rc high | 1.98 | 17.8 | 35 | 0.995 | 0.364 | 94 | 0.995 | 92.2, 91.2 | 49.9, 65.5 | 41.6, 76.5 | fail, int2_cm 41.6 |

At 1.98 V the second OTA's common-mode loop missed its 45 deg at seven of the eight crossings in that version, by up to 6.9 deg, and signoff/pending lists it. At ff, -40 C with res and cap high the schematic with four bias units in integrator2 gave 42.9 deg, with eight 41.1 deg, and the extracted first integrator with eight 38.1 deg (stability, hand runs), so the drawn first integrator also takes part of the margin that the wider common-mode pair had already reduced. The locked ff_hot corner is the crossing at ff, 125 C, res and cap low and 1.98 V, where this version gives 47.4 deg (CI).

| Crossing | Supply (V) | startup iref (uA) | bias iref (uA) | bias vcm (V) | bias settle (us) | powerdown idd (uA) | powerdown input (uA) | Result |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C, rc high | 1.62 | 1.69 | 1.69 | 0.8097 | 0.79 | 0.0116 | 0.00066 | pass |
| ss, -40 C, rc high | 1.98 | 1.79 | 1.79 | 0.9898 | 0.53 | 0.00371 | 0.001 | pass |
| ss, 125 C, rc high | 1.62 | 2.36 | 2.36 | 0.8102 | 0.72 | 0.103 | 0.068 | pass |
| ss, 125 C, rc high | 1.98 | 2.45 | 2.45 | 0.9902 | 0.48 | 0.113 | 0.069 | pass |
| ff, -40 C, rc low | 1.62 | 2.38 | 2.38 | 0.8096 | 0.51 | 0.0081 | 0.00071 | pass |
| ff, -40 C, rc low | 1.98 | 2.52 | 2.52 | 0.9897 | 0.38 | 0.000459 | 0.0011 | pass |
| ff, 125 C, rc low | 1.62 | 3.31 | 3.31 | 0.8102 | 0.67 | 1.36 | 0.49 | pass |
| ff, 125 C, rc low | 1.98 | 3.43 | 3.43 | 0.9902 | 0.49 | 1.99 | 0.51 | pass |
| ss, -40 C, rc low | 1.62 | 2.45 | 2.45 | 0.8096 | 0.84 | 0.0116 | 0.00066 | pass |
| ss, -40 C, rc low | 1.98 | 2.60 | 2.60 | 0.9897 | 0.33 | 0.00371 | 0.001 | pass |
| ss, 125 C, rc low | 1.62 | 3.51 | 3.51 | 0.8102 | 0.71 | 0.103 | 0.068 | pass |
| ss, 125 C, rc low | 1.98 | 3.64 | 3.64 | 0.9903 | 0.54 | 0.113 | 0.069 | pass |
| ff, -40 C, rc high | 1.62 | 1.65 | 1.65 | 0.8097 | 0.50 | 0.0081 | 0.00071 | pass |
| ff, -40 C, rc high | 1.98 | 1.75 | 1.75 | 0.9898 | 0.53 | 0.000459 | 0.0011 | pass |
| ff, 125 C, rc high | 1.62 | 2.24 | 2.24 | 0.8101 | 0.69 | 1.36 | 0.48 | pass |
| ff, 125 C, rc high | 1.98 | 2.33 | 2.33 | 0.9902 | 0.41 | 2 | 0.51 | pass |

The limits are the specification's: startup at least 1 uA and powerdown at most 5 uA. The bias bench has no row, and its settle column is the reference current's settling after pd release.

## Mismatch

`make mismatch` ran int1_gain and int2_gain on the extracted integrator1 over 100 fixed-seed mismatch samples at ss_cold and 30 at tt and ff_hot, in this version. Every sample met every row, and no sample was a dead integrator.

| Row | Limit | ss_cold (100) mean, sigma, worst | tt (30) mean, sigma, worst | ff_hot (30) mean, sigma, worst |
|---|---|---|---|---|
| gain_boost (dB) | at least 10 | 13.58, 1.35, 11.01 | 15.56, 1.23, 13.31 | 15.67, 0.90, 13.97 |
| net_conductance (nS) | at least 0 | 68.0, 12.1, 39.0 | 56.2, 7.8, 40.6 | 62.7, 6.5, 49.4 |
| int2_net_conductance (nS) | at least 0 | 134.7, 10.4, 108.4 | 132.0, 7.3, 113.3 | 141.9, 5.8, 127.6 |

The gain boost at ss_cold is the tail that matters. Its worst sample lies 1.9 sigma below the mean, and the limit 2.7 sigma, so a normal tail would put about 4 parts in 1,000 under 10 dB. In the model the SNDR hardly depends on the first integrator's gain above 30 dB, and the gain boost protects the DC transfer instead (doc/datasheet.md), so x is left where it is.

## Verification

The benches are plain ngspice decks in benches/, run by `signoff` at the corners of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, low). Rows with samples run fixed-seed mismatch at typical. The whole-circuit benches run the SystemVerilog logic inside ngspice through d_cosim with Icarus, and reach the IP's pd, rst and clk pins through kit inverters. Inputs go through 100 Ohm per side, with the common mode taken from {vdd}.

| Bench | What it measures |
|---|---|
| sine | whole modulator, -6 dBFS coherent sine at 39.1 kHz (5 cycles in 4096 periods), 4096 cycles after 256, Hann window, SNDR from the bitstream |
| dc_transfer | whole modulator from power-down at +0.75, -0.75, +0.375, -0.375 and 0 FS, the error of every valid sinc3 word within 256 cycles of pd release, and the model's gap to those words from its DC block runs at the same corner and sample |
| model | block runs of both integrators (DC, AC and .noise), the comparator and DAC (edges, levels and offset) and the comparator's input pair (.noise), then the loop model's 65,536-point sine at -6 dBFS (doc/model.md) |
| power, powerdown | VDDA power while converting, and VDDA and input-source current in power-down with the clock running |
| wake | reference current and the summing and output common modes of both integrators to 1% after pd release, at 0 and +0.75 FS |
| int1_gain, int2_gain | balance point with the integrator's DC path closed by a servo on its feedback source, DC gain with the measured integrator's gmc on and off (the other held on), net output conductance from the Norton current of the feedback path, offset and gmc tail Vds |
| stability | Tian-probe loop gain of each integrator's differential loop and of each OTA's and transconductor's common-mode loop, on a probed copy of the netlist |
| startup | bias alone after a 100 us supply ramp |
| comparator, dac, bias, logic_check | block benches that no locked row judges |
| decimator | tonebit_dig against its reference model in Icarus, cycle by cycle, and a reset test from power-up (tests/decimator/, described in doc/logic.md) |
| flow | tonebit_dig through the stock OpenROAD flow on sky130hd, with its route violations and its worst slack at the slow and fast corners (doc/flow.md) |

A bench prints its figures as `name = value`, and the measurement code in tonebit/ (spectrum, word error, settling time, loop gain) turns records into figures. That code has pytest tests in tests/. The planted faults in tests/faults/ are patches that signoff applies to a copy: the bias start-up device removed (startup fails at ss_cold), the second transconductor sized like the first (int2_gain reads a negative net output conductance, so int2_net_conductance fails), the third sinc3 differentiator's delay register loaded on every clock edge instead of once per word (the decimator bench reads failures above 0, so decimator_bench fails), and the second DAC resistor ten times too long (the model's block runs measure c = 0.030 and its SNDR collapses, so sndr fails).

The sine bench resolves the DAC edges by ngspice's tight truncation-error control (trtol 1, which ngspice chooses itself for decks with XSPICE devices), with KLU (`.options xtrtol=1 klu`). dc_transfer runs at trtol 2, because its sinc3 words average out the wider edge spread that this leaves (doc/notes/dc-transfer-trtol.md). In the first 5 us of the sine deck the DAC edge then moves by 0.8 to 1.2 ps rms from cycle to cycle against the clock at tt, 1.5 to 1.7 ps at ff_hot and 4.0 to 4.9 ps at ss_cold, for rising and falling edges (hand runs, schematic, and at tt also extracted). At trtol 7 the edges land up to 0.1 ns off at random, the simulated SNDR falls by more than 20 dB and single sinc3 words scatter by 1 to 2% FS, which is an artefact of the simulator, not of the circuit (doc/notes/dac-edge-truncation-error.md).

Every deck runs in the kit's HSPICE compatibility mode (ngbehavior=hsa): signoff sets it for its runs, the stability command writes it for its own deck, and benches/.spiceinit sets it for decks run by hand in benches/.

Note that ngspice's devices are silent in transient, so no transistor figure here contains thermal noise. The model (doc/model.md) adds noise as estimates from .noise at each corner, and the comparator's figure is an estimate from .noise of its input pair at its evaluation bias.

## Open items

signoff/pending lists every row, block and fault of the specification that is not met or not built, each with its reason. CI prints it in every run.

## Design notes

doc/design_review.rst keeps the cases found by reviewing the plan, with their fixes and the runs that cover them. doc/notes/ keeps a short note on each design failure met, with its cause and fix. doc/logic.md describes the logic, its co-simulation, the measurement commands and the decimator testbench, and doc/model.md the loop model and its sweeps.
