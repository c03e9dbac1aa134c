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
| tonebit | cells/tonebit.sp | inp inn clk_in pd_in rst_in gcen_in dout vdda vddd vssa | the modulator; vddd is the logic supply that drives pd, rst, clk and gcen |
| level_shifter | cells/level_shifter.sp | in out vddd vdda vssa | input inverter on vddd, cross-coupled shifter and buffer on VDDA, no static current |
| clock_shifter | cells/clock_shifter.sp | clk_in pd_in clk vddd vdda vssa | clock stop on vddd, shifter on VDDA whose pull-down carries the stop and whose load is switched by the output, and the sampling-clock driver, no static current |
| integrator1 | cells/integrator1.sp | inp inn dacp dacn tapp tapn outp outn vcm ibias gcen rst pd vdda vssa | Rin1 = Rdac1 = 104 kOhm, C1 = 2.48 pF as two plates (T1 = 258 ns), reset switches, ota1, three gmc units, the first tap of each Rdac1 string from the DAC end as tapp and tapn, 1.32 MOhm between the first input taps to match the resonator's load, opened in power-down by two of the resonator's switches |
| integrator2 | cells/integrator2.sp | inp inn dacp dacn outp outn vcm ibias gcen rst pd vdda vssa | R2 = 125 kOhm, Rdac2 = 479 kOhm (c = 0.26), C2 = 1 pF, narrow resistors, reset switches, ota2, one gmc unit |
| resonator | cells/resonator.sp | inp inn outp outn pd vdda vssa | 658 kOhm of narrow res_high_po per side from y2 into integrator1's taps, crossed like the first DAC, g = 0.032 (doc/model.md), each side opened at its y2 end by a transmission gate in power-down |
| ota1, ota2 | cells/ota1.sp, cells/ota2.sp | inp inn outp outn vcm ibias pd vdda vssa | lvt NMOS pair, lvt PMOS current-source loads, res_high_po common-mode sense with bypass capacitors and power-down switches, 300 uA (ota1) and 100 uA (ota2) tails |
| gmc | cells/gmc.sp | p n vcm ibias en rst vdda vssa | cross-coupled lvt pair at the reference density, tail, long PMOS loads, five-transistor common-mode loop whose output joins its diode while rst is high |
| comparator | cells/comparator.sp | inp inn clk pd q qb vdda vssa | StrongARM clocked by clk from the clock shifter and reset while it is low, NAND SR latch, master-slave retiming flip-flop on a 2 ns delayed clock whose master captures one bit, q and qb from the two nodes of its slave |
| dac | cells/dac.sp | q qb pd d1p d1n d2p d2n vdda vssa | inverter drivers with separately driven gates, high impedance in pd |
| bias | cells/bias.sp | pd ib1 ib2 vcm vdda vssa | beta multiplier with res_high_po, start-up, power-down, 9.6 uA (ib1) and 4.8 uA (ib2) outputs, switched vcm divider |
| tonebit_dig | rtl/tonebit_dig.sv | clk enable bitstream pd rst data[19:0] valid | pd synchroniser, 48-cycle reset count, sinc3 by 64 (see doc/logic.md) |

gcen enables every transconductor and is a test mode: with gcen low the integrators run uncompensated. In power-down the bias, OTAs and transconductors carry no current, the clock shifter holds the comparator's clock low on the logic side, both devices of every DAC driver are off, the integrating capacitors are shorted, and the resonator lines and integrator1's input tap load are opened, so that no resistor path joins the two input pins. Each integrator's power-down short has a PMOS beside its NMOS, so that the side at the higher input is held there too. The power-down current counts VDDA and the IP's vddd pin together.

## Layout

integrator1 is drawn by layout/integrator1.tcl, a Magic script that places the kit's device generators in one row at explicit coordinates and takes every terminal by a straight metal2 line to its net's metal3 track in a channel above or below the row. ota1's input and load pairs are split into A B B A halves between dummies, and Rin and Rdac are interleaved in one resistor array between dummies. Every inner net's track carries a label with its flat schematic name (xota_tail, xgmc1_tail, sump), so that benches can probe it. The input tap load is drawn as two lines of eight narrow units joined end to end by metal2 straps inside the row, so that only the lines' ends and the nodes of their power-down switches have tracks.

layout/extract.tcl extracts the drawn cell with every capacitance Magic finds, one subcircuit per placed device generator, and tonebit.extraction flattens it into build/layout/integrator1.spice. The parallel fingers of each multi-finger device become one line with nf, their summed width and their summed drain and source areas, as the schematic writes them, so that every net carries the junction area that is drawn and every device draws the mismatch of its whole area. Single-finger devices stay one line each. The coupling that Magic finds between a MIM capacitor's own plates is dropped, because the kit's model already holds it. The lines are sorted, so that two builds of one layout write the same bytes and every CI run of one commit simulates the same matrix (doc/notes/extraction-merged-junction-area.md, doc/notes/extraction-order.md). The configurations simulate this netlist through their extracted key, and signoff matches it against the schematic. The build prints its count: 493 fingers written as 151 device lines, and 1311 capacitors. Written finger by finger, the whole modulator took three times as long to simulate.

![integrator1 layout](doc/integrator1_layout.png)

The picture is generated by `make picture`. signoff/integrator1.toml holds integrator1's DRC, LVS, the extracted gain bench and the planted layout fault (one gmc unit drawn with its cross-coupling uncrossed, which LVS must catch). integrator2, the comparator, the DAC and the bias are not drawn yet, so they are simulated from their schematics, and the transconductor schematic that integrator2 shares carries no wire-load estimate on its tail any more. Each gmc unit's cross-coupled pair is drawn as one device per side, not in common centroid, and the summing and output nets are not drawn as mirrored pairs, which signoff/pending lists.

## Results

The table gives each locked row of the specification, and the project's own rows, at each corner as the CI run of commit 863e207 printed them: `bash .ci/run` on a fresh clone of main with ../shared beside it and an empty HOME, on this project's 8-core machine, in 60.6 minutes. It ended in SIGNOFF PASS for signoff/crossings.toml, signoff/integrator1.toml and signoff/tonebit.toml, and all five planted faults were caught. integrator1 is simulated from its extracted layout and every other block from its schematic (signoff labels every row "on the schematic"), and the model takes its parameters from block runs of the same netlists. A range is over the mismatch samples, with their count in parentheses.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| sndr, model.sndr_db | at least 62 dB (stretch 68) | 70.9 | 69.3 | 69.3 | model, with DAC edge jitter and kickback |
| gain_boost, int1_gain.boost_db | at least 10 dB | 13.8 to 16.8 (10) | 11.9 to 15.1 (10) | 14.2 to 16.5 (10) | transistors |
| net_conductance, int1_gain.g_net_ns | at least 0 nS | 68.5 to 96.7 (10) | 78.8 to 116.1 (10) | 80.2 to 104.4 (10) | transistors |
| int2_net_conductance, int2_gain.g_net_ns | at least 0 nS | 108.9 to 128.0 (10) | 112.9 to 139.1 (10) | 117.6 to 132.1 (10) | transistors |
| dc_transfer, worst error of a valid sinc3 word | at most 2% FS | 0.31 | 0.33 | 0.35 | transistors |
| dc_transfer_mismatch | at most 2% FS | 0.46 to 0.84 (5) |  |  | transistors, at +0.75, -0.75 and 0 FS |
| model_agreement, dc_transfer.model_gap_pct | at most 1.5% FS | 0.083 | 0.085 | 0.088 | model and transistors |
| function_typical, sine.sndr_db | at least 62 dB | 70.6 (e742dd0) |  |  | transistors |
| function, sine.sndr_db | at least 62 dB | 70.6 (e742dd0) | 65.1 (e742dd0) | 69.4 (e742dd0) | transistors |
| power, every pin of the IP while converting | at most 1.7 mW | 0.996 |  |  | transistors |
| powerdown, VDDA and vddd current in power-down | at most 5 uA | 0.0043 | 0.0038 | 1.34 | transistors |
| wake, settling after pd release | at most 2 us (stretch 1) | 1.62 (e48832f) | 1.62 (e48832f) | 1.62 (e48832f) | transistors |
| int1_phase_margin | at least 60 deg | 91.5 | 91.6 | 91.6 | transistors |
| int1_cm_phase_margin | at least 45 deg | 58.6 | 65.2 | 56.5 | transistors |
| gmc1_cm_phase_margin | at least 45 deg | 65.2 | 65.6 | 66.4 | transistors |
| int2_phase_margin | at least 60 deg | 91.0 | 91.3 | 90.9 | transistors |
| int2_cm_phase_margin | at least 45 deg | 70.8 | 77.2 | 68.7 | transistors |
| gmc2_cm_phase_margin | at least 45 deg | 75.2 | 75.1 | 76.5 | transistors |
| startup, reference current after a 100 us ramp | at least 1 uA | 2.40 | 1.69 | 3.43 | transistors |
| decimator_bench, decimator.failures | at most 0 | 0 | | | Icarus |
| decimator_checks, decimator.checks | at least 1000 | 2009 | | | Icarus |
| decimator_reset, decimator.reset_unknowns | at most 0 | 0 | | | Icarus |
| decimator_route, flow.route_violations | at most 0 | 0 | | | OpenROAD |
| decimator_setup_slack, flow.setup_slack_ns | at least 0 ns | 5.83 (slow corner) | | | OpenROAD |
| decimator_hold_slack, flow.hold_slack_ns | at least 0 ns | 0.130 (fast corner) | | | OpenROAD |
| dac_edge_difference, model.dac_edge_difference_ps (own row) | at most 10 ps | 0.38 | 4.37 | 0.27 | model edges run |
| powerdown_input, powerdown.input_ua (own row) | at most 0.5 uA | 0.0007 | 0.0004 | 0.40 | transistors |
| powerdown_target, powerdown.idd_ua (own row) | at most 2.5 uA | | | 1.34 | transistors |
| int1_range_30db, int1_range.range_30db_v (own row) | at least 0.40 V | 0.486 | 0.520 | 0.423 | transistors |
| int1_swing_sine, sine.y1_peak_v (own row) | at most 0.40 V | 0.305 (e742dd0) | 0.241 (e742dd0) | 0.386 (e742dd0) | transistors |
| int1_swing_dc, dc_transfer.y1_peak_v (own row) | at most 0.40 V | 0.295 | 0.244 | 0.354 | transistors |

The sine rows come from the CI run of e742dd0, the first with the transconductors' wake switches and the sine deck's device bypass; the run of 863e207 read 67.7, 65.0 and 70.9 dB. The run of e742dd0 failed only int1_range_30db at ss_cold, whose operating point the bench now solves with KLU. The wake row comes from the CI run of e48832f, which added the transconductors' wake switches (section Crossings) and changed the wake bench's order. In the same run dc_transfer read 0.31, 0.32 and 0.38% FS at tt, ss_cold and ff_hot.

The power row counts VDDA (0.994 mW), the IP's vddd pin (0.0019 mW) and both input pins (under 0.01 uW), with the logic and the pin drivers on a source of their own. The decimator and flow rows hold at tt alone, because no SPICE corner bears on them; the flow runs its own slow and fast corners. The model's noise figures are estimates from .noise (doc/model.md). The model's stretch row is met at every corner, and wake's is not (1.62 us at every corner against 1 us, CI run of e48832f). The model's 4.37 ps of DAC edge difference at ss_cold is the edges run's timestep: with reltol 1e-4 the same run reads 1.8 ps (doc/notes/clock-path-cost.md). Over 30 mismatch samples at ss_cold the model reads 68.9 to 70.6 dB (mean 69.8) with DAC edge differences of 0.02 to 12.7 ps (model bench, hand run with the clock shifter, before the jitter and kickback terms), against 68.6 to 70.9 dB and 0.03 to 14.5 ps before the clock shifter.

The model's SNDR now carries the DAC edge jitter of the retiming delay chain, estimated from .noise, and the comparator's kickback on y2, from block runs at each corner (doc/model.md). The sndr row judges the figure with both. The table gives the model bench of the CI run of 863e207, with integrator1 extracted and the other blocks from their schematics. The same seed without them reads 70.6, 69.9 and 69.0 dB, and the difference of up to 0.5 dB either way is the loop's chaotic scatter, because the terms themselves are small.

| Corner | DAC edge jitter, rms (ps) | kickback step on y2 (uV) | SNDR with both (dB) | SNDR without (dB) | jitter's own noise below the tone (dB) |
|---|---|---|---|---|---|
| tt | 0.96 | -2.0 | 70.89 | 70.61 | 95.7 |
| ss_cold | 0.38 | -1.5 | 69.34 | 69.86 | 103.8 |
| ff_hot | 1.12 | -0.74 | 69.27 | 69.00 | 94.6 |

The transistor sine is one draw of a chaotic loop over 2048 points, and the model's scatter command gives the spread of such draws: the model's sine at the sine bench's record (tone in bin 5, 78.1 kHz, 2048 points after 256 cycles) over 200 seeds at each corner's parameters, in the model bench of the same CI run. The chance of a miss is taken from a normal fit of mean and spread.

| Corner | Mean (dB) | Standard deviation (dB) | Lowest draw (dB) | Draws under 62 dB | Chance of a draw under 62 dB | Transistor sine (dB) |
|---|---|---|---|---|---|---|
| tt | 70.39 | 2.23 | 65.50 | 0 of 200 | 0.008% | 67.72 |
| ss_cold | 66.35 | 2.20 | 61.91 | 1 of 200 | 2.4% | 65.02 |
| ff_hot | 70.86 | 1.94 | 66.30 | 0 of 200 | 0.0003% | 70.94 |

One CI run therefore reads the transistor sine under 62 dB at some corner with a chance of about 2.4%, against at most 0.5%, and signoff/pending keeps that open. The shortfall is at ss_cold near 78 kHz, whose third harmonic lies in band. There the model's 65,536-point sine reads 67.4 dB against 69.9 dB at its own 39 kHz tone (doc/model.md, section Sine scatter). The transistor sine reads 67.72, 65.02 and 70.94 dB, the same draws as the CI run of 897e7b0 to the last digit, because the extraction is sorted and the sine deck changed only in that it runs from a control section and prints its CPU. The datasheet (doc/datasheet.md) gives the IP's characteristics, curves and limits.

Other figures, each from one hand run of its bench on the schematic at tt: the comparator decides 1 mV in 0.53 ns and retimes its output 1.88 ns after the edge at the clk pin, with the clock through the clock shifter (comparator bench), the sampling clock rises 0.10 ns after that edge and the DAC edge follows 2.04 ns after it (clock bench), and the DAC's on-resistance is at most 143 Ohm on the first outputs (dac bench).

## Simulation cost

Every deck prints the user and system CPU of its own ngspice process at its end, and `python3 -m tonebit.cputime build/signoff`, which .ci/run calls before it prints its own CPU, sums them by bench beside ngspice's total analysis time. The analysis time counts elapsed time, so on a loaded machine it overstates the CPU (doc/notes/ci-budget.md). The table gives the CI run of 863e207 on this project's 8-core machine. Clock periods are those that one run of a whole-modulator deck simulates. The guard is the bench's time limit in the configuration, never above 60 minutes. The guards were raised after the landing CI run of e48832f, whose machine took 2.1 times this machine's CPU, so that each simulation guard but the sine's stands at least 1.5 times above that run's longest run of its bench. The sine, which reached its 60 minutes there, would take about 56 minutes on that machine with the device bypass that its deck now has.

| Configuration | Bench | Runs | Clock periods per run | CPU, all runs (min) | Longest run (CPU-min) | Guard (min) |
|---|---|---|---|---|---|---|
| tonebit | dc_transfer, with its model block runs | 8, and 16 block runs | 1344 nominal, 803 per mismatch sample | 112.4 | 17.8 | 60 |
| tonebit | sine | 3 | 2320 | 107.4 | 38.3 | 60 |
| tonebit | wake | 3 | 333 | 9.1 | 3.3 | 20 |
| crossings | wake | 2 | 333 | 6.1 | 3.1 | 20 |
| tonebit | model (block runs) | 18 block runs | | 5.0 | 1.1 | 20 |
| tonebit | fault rdac2_ten_times (model at three corners) | 19 | | 5.0 | 1.2 | 20 |
| crossings | wake_vcm | 1 | 333 | 2.8 | 2.8 | 15 |
| crossings | stability | 18, each with a balance run | | 2.3 | 0.1 | 1 |
| tonebit | int1_range | 3 | | 2.3 | 1.4 | 10 |
| integrator1 | int1_gain | 30 | | 2.1 | 0.1 | 1 |
| tonebit | power | 1 | 192 | 1.8 | 1.8 | 12 |
| tonebit | int1_gain, int2_gain | 60 | | 2.7 | 0.1 | 1 |
| tonebit | fault gmc2_like_gmc1 (int2_gain) | 31 | | 1.4 | 0.1 | 1 |
| tonebit, crossings | powerdown | 5 | 96 | 2.1 | 0.5 | 4 |
| tonebit | stability | 3, each with a balance run | | 0.3 | 0.1 | 1 |
| all | the rest of ngspice (crossings gain runs, startup, the other faults) | 17 | | 0.4 | 0.1 | 1 |
| all | outside ngspice (pytest, layout and extraction, the flow, Icarus, Python post-processing and the model) | | | 9.2 | | |

The ngspice runs took 263.2 CPU-minutes in 254 runs, and the whole CI run 272.4 CPU-minutes (user and system time of .ci/run and its children) and 60.6 minutes, against 344.0 CPU-minutes and 71.0 minutes for commit 897e7b0 and 424.4 CPU-minutes and 87.3 minutes for commit d79d2de. The stability bench took 3203 s of analysis time for 12 runs in the CI run of 897e7b0 and 125 s for 21 runs in this one, so every loop is now judged at every crossing (doc/notes/stability-bench-cost.md). dc_transfer converts three levels in each mismatch sample and holds power-down for 0.35 us between levels, and the wake and power windows are shorter, but the whole-modulator decks cost 0.71 to 0.99 s of CPU per clock period in this run, against about 0.65 for dc_transfer in that of 897e7b0.

This is not within the budget of 120 CPU-minutes, 20 CPU-minutes for one run and 30 minutes on 8 cores, and signoff/pending keeps it open. The three sines and the eight dc_transfer runs take 220 CPU-minutes, each sine run 35 to 38, and doc/notes/ci-budget.md shows why their records cannot be shortened. A machine with 2 cores of this machine's speed would need at least 136 minutes, past CI's limit of 120, and the landing CI run of e48832f, on a machine that took 2.1 times this machine's CPU for the same runs, stopped all three sines at their 60-minute guard. The sine deck now runs with device bypass, 27% less CPU with the DAC edges unchanged (doc/notes/klu-bypass-powerdown.md), so it fits a machine about 2 times slower than this one. The table above predates that.

## Crossings

The three locked corners pair slow process with cold and low supply, and fast process with hot and high supply. signoff/crossings.toml holds the other crossings that the specification's ranges allow: ss and ff at -40 C and 125 C with their own passives and with the passives against the transistors (ss with res and cap low, ff with res and cap high), each at 1.62 V (ss_cold, ff_hot_rchigh) and at 1.98 V (ss_cold_1v98, ff_hot_rchigh_1v98), with the logic supply vddd equal to VDDA. Two more corners split the supplies at ff and 125 C with res and cap low: ff_hot_split_low_logic (VDDA 1.98 V, vddd 1.62 V) and ff_hot_split_high_logic (VDDA 1.62 V, vddd 1.98 V). Its rows judge every loop at every crossing, and the other figures at the crossings where they once fell short. You can run any bench at any of its corners by hand:

```
signoff sim signoff/crossings.toml stability --corner ff_cold_rchigh_1v98 -j 2
signoff sim signoff/crossings.toml powerdown wake int1_gain int2_gain --corner ff_hot_split_low_logic -j 2
```

### Loop stability

The table gives the phase margin of every loop of the stability bench at all sixteen crossings, from the CI run of e48832f (signoff/crossings.toml, nominal values, integrator1 extracted, the other blocks from their schematics). The rows ending in _every_crossing hold every loop at every crossing to the specification's limits: at least 60 deg for each integrator's differential loop and at least 45 deg for each common-mode loop. The two split-supply corners read the same as ff, 125 C, rc low at the same VDDA, because no loop runs from vddd.

| Crossing | Supply (V) | int1, int2 (deg) | int1_cm, gmc1_cm (deg) | int2_cm, gmc2_cm (deg) | int2_cm unity gain (MHz) |
|---|---|---|---|---|---|
| ss, -40 C, rc high | 1.62 | 91.6, 91.3 | 65.2, 65.7 | 77.2, 75.1 | 9.5 |
| ss, -40 C, rc high | 1.98 | 91.4, 91.1 | 56.3, 63.4 | 68.2, 74.0 | 14.1 |
| ss, 125 C, rc high | 1.62 | 91.7, 91.4 | 69.6, 64.4 | 80.1, 74.6 | 6.1 |
| ss, 125 C, rc high | 1.98 | 91.6, 91.2 | 58.0, 63.0 | 71.0, 74.4 | 10.2 |
| ff, -40 C, rc low | 1.62 | 91.6, 90.9 | 60.3, 68.2 | 71.0, 76.5 | 10.8 |
| ff, -40 C, rc low | 1.98 | 91.4, 90.6 | 54.1, 66.1 | 65.0, 75.4 | 15.5 |
| ff, 125 C, rc low | 1.62 | 91.8, 91.1 | 65.8, 67.7 | 75.5, 76.6 | 6.9 |
| ff, 125 C, rc low | 1.98 | 91.6, 90.9 | 56.5, 66.5 | 68.7, 76.5 | 11.3 |
| ss, -40 C, rc low | 1.62 | 91.6, 90.9 | 66.6, 69.1 | 74.9, 78.0 | 9.0 |
| ss, -40 C, rc low | 1.98 | 91.4, 90.7 | 55.7, 67.1 | 67.8, 77.3 | 15.9 |
| ss, 125 C, rc low | 1.62 | 91.8, 91.1 | 75.8, 67.4 | 85.2, 75.8 | 4.2 |
| ss, 125 C, rc low | 1.98 | 91.6, 90.9 | 59.0, 66.5 | 71.7, 77.2 | 10.7 |
| ff, -40 C, rc high | 1.62 | 91.6, 91.2 | 59.8, 65.0 | 72.1, 73.6 | 10.5 |
| ff, -40 C, rc high | 1.98 | 91.4, 91.0 | 55.1, 62.5 | 65.4, 72.1 | 13.6 |
| ff, 125 C, rc high | 1.62 | 91.7, 91.3 | 62.8, 65.0 | 75.2, 74.9 | 7.7 |
| ff, 125 C, rc high | 1.98 | 91.6, 91.2 | 56.5, 63.5 | 68.2, 74.1 | 10.3 |

Every loop keeps its margin at every crossing. The least margins are 54.1 deg for the first OTA's common-mode loop and 65.0 deg for the second's (ff, -40 C, rc low, 1.98 V), and 62.5 deg for gmc1_cm (ff, -40 C, rc high, 1.98 V). Before its load was split, the second OTA's common-mode loop kept 38.1 to 47.1 deg at 1.98 V and missed 45 deg at seven of the eight crossings there (doc/notes/ota2-common-mode-high-supply.md). The rows int2_cm_phase_margin_crossing and int1_cm_phase_margin_high_supply hold those seven crossings at 1.98 V.

The split load first failed the wake row at ff_hot (4.38 us, hand run), because the old comparator's unequal DAC edges kicked both output common modes at every transition and the split loop's lower gain let that kick through. With the matched DAC edges the same bench reads 0.83 us there (hand run, integrator1 extracted, doc/notes/wake-ff-hot-ota2-load-split.md).

### Wake-up at ss, 125 C with low passives

At ss, 125 C and 1.62 V with res and cap low, the output common modes once took up to 2.46 us to settle after pd release, in 10 us wake-ups from a settled power-down, and the wake bench read 2.12 us there (hand runs, integrator1 extracted). Each transconductor's common-mode output rested near vdda in power-down and slewed about 1 V once the bias was up, with its loads off. Each gmc unit now joins that output to its diode while rst is high (doc/notes/wake-transconductor-common-mode-slew.md). The row wake_passives_low_hot holds this crossing to 2 us and reads 1.57 us in the CI run of e48832f (wake bench, integrator1 extracted). rst now runs to the gmc units beside ibias in integrator1's layout, and its fall kicks y1's common mode for a clock period, so the wake-ups at tt and with the supplies split end 0.1 to 0.15 us after rst falls, at 1.62 to 1.64 us.

### Split supplies

Every digital input reaches the IP through a shifter into the VDDA domain: pd, rst and gcen through a level shifter (cells/level_shifter.sp), and clk through the clock shifter (cells/clock_shifter.sp), which holds it low on the logic side in power-down. The gain benches take pd, rst and gcen through the same shifters. The table gives the CI run of e48832f (signoff/crossings.toml), with integrator1 extracted, whose wake-ups end 4.55 us after each release instead of 6 us. The limits are the specification's: powerdown at most 5 uA, wake at most 2 us, boost at least 10 dB and g_net above 0. The design targets of 2.5 uA for VDDA and vddd together and 0.5 uA per input pin are rows of the project's own (powerdown_target_split_supply, powerdown_input_split_supply).

| Corner | VDDA, vddd (V) | powerdown idd, VDDA and vddd (uA) | powerdown input (uA) | wake (us) | int1 boost (dB) | int1 g_net (nS) | int2 g_net (nS) | Result |
|---|---|---|---|---|---|---|---|---|
| ff_hot_split_low_logic | 1.98, 1.62 | 1.34 | 0.40 | 1.62 | 15.2 | 92 | 121 | pass |
| ff_hot_split_high_logic | 1.62, 1.98 | 1.01 | 0.42 | 1.64 | 13.8 | 115 | 136 | pass |

The gain figures come from runs in which gcen also passed a shifter. The gain benches now drive gcen at VDDA level, because between two operating points ngspice settled the shifter on gcen in a false state in one mismatch sample of int2_gain at ss_cold.

Before the shifters, VDDA at 1.98 V with the logic at 1.62 V drew 35 uA in power-down at ff and 125 C (doc/notes/logic-supply-split-powerdown.md).

### Bias

The bias figures below come from one hand run of startup and bias at each crossing on the version before the level shifters, with the supply given by --at. The bias in operation is the same now, because the vcm hold switch conducts only in power-down, and the divider's longer top switch moved vcm by less than 0.01% at tt, ss_cold and ff_hot (bias bench, hand runs). The limit is the specification's: startup at least 1 uA. The bias bench has no row, and its settle column is the reference current's settling after pd release.

| Crossing | Supply (V) | startup iref (uA) | bias iref (uA) | bias vcm (V) | bias settle (us) | Result |
|---|---|---|---|---|---|---|
| ss, -40 C, rc high | 1.62 | 1.69 | 1.69 | 0.8097 | 0.79 | pass |
| ss, -40 C, rc high | 1.98 | 1.79 | 1.79 | 0.9898 | 0.53 | pass |
| ss, 125 C, rc high | 1.62 | 2.36 | 2.36 | 0.8102 | 0.72 | pass |
| ss, 125 C, rc high | 1.98 | 2.45 | 2.45 | 0.9902 | 0.48 | pass |
| ff, -40 C, rc low | 1.62 | 2.38 | 2.38 | 0.8096 | 0.51 | pass |
| ff, -40 C, rc low | 1.98 | 2.52 | 2.52 | 0.9897 | 0.38 | pass |
| ff, 125 C, rc low | 1.62 | 3.31 | 3.31 | 0.8102 | 0.67 | pass |
| ff, 125 C, rc low | 1.98 | 3.43 | 3.43 | 0.9902 | 0.49 | pass |
| ss, -40 C, rc low | 1.62 | 2.45 | 2.45 | 0.8096 | 0.84 | pass |
| ss, -40 C, rc low | 1.98 | 2.60 | 2.60 | 0.9897 | 0.33 | pass |
| ss, 125 C, rc low | 1.62 | 3.51 | 3.51 | 0.8102 | 0.71 | pass |
| ss, 125 C, rc low | 1.98 | 3.64 | 3.64 | 0.9903 | 0.54 | pass |
| ff, -40 C, rc high | 1.62 | 1.65 | 1.65 | 0.8097 | 0.50 | pass |
| ff, -40 C, rc high | 1.98 | 1.75 | 1.75 | 0.9898 | 0.53 | pass |
| ff, 125 C, rc high | 1.62 | 2.24 | 2.24 | 0.8101 | 0.69 | pass |
| ff, 125 C, rc high | 1.98 | 2.33 | 2.33 | 0.9902 | 0.41 | pass |

### Power-down current

The powerdown bench holds the input at +0.75 FS with the clock running. idd_ua is VDDA and the IP's vddd pin together, with the logic and the pin drivers on a source of their own, and input_ua is the larger of the two input-pin currents. The table gives the CI run of 863e207 with integrator1 extracted, and the same bench on the version before the power-down repairs (commit 7d3e8cf, hand runs) for comparison. The specification's limit is 5 uA on idd_ua. The design targets are rows of the project's own: powerdown_target holds idd_ua to 2.5 uA at ff_hot and at both supply splits, and powerdown_input holds input_ua to 0.5 uA at every corner and at both splits.

| Corner | VDDA (uA) | vddd (uA) | idd_ua (uA) | inp (uA) | inn (uA) | idd_ua before (uA) | input before (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.0021 | 0.0022 | 0.0043 | 0.0007 | 0.0002 | 0.0076 | 2.75 |
| ss_cold | 0.0015 | 0.0023 | 0.0038 | 0.0004 | 0.00002 | 0.011 | 2.22 |
| ff_hot | 1.30 | 0.039 | 1.34 | 0.19 | 0.40 | 5.00 | 3.65 |
| ff_hot_split_low_logic | 1.31 | 0.029 | 1.34 | 0.19 | 0.40 | 4.55 | 3.65 |
| ff_hot_split_high_logic | 0.97 | 0.040 | 1.01 | 0.14 | 0.42 | 3.48 | 2.96 |

At ff_hot what is left is the leakage of devices that are off. The OTA loads leak about 0.5 uA, which leaves through the input pins, and the output buffer with its matching inverter on qb, still 0.15 um long, about 0.46 uA of the VDDA current. The notes on the vcm hold's leakage, the resonator in power-down, the minimum-length PMOS devices, the OTA loads' leakage and the clock path give the fixes and the figures before them.

### vcm in power-down

vcm rests at vssa in power-down. The wake_vcm bench wakes the modulator twice, once with vcm pulled to vssa and once with vcm pulled to VDDA by bench devices until the IP's own pd falls, and judges the same figure as the wake bench. The row wake_from_vcm_rails holds it at ss_cold, which wakes slowest.

| Corner | wake_vcm settle (us) | vcm settle (us) | vcm at release (V) | Result |
|---|---|---|---|---|
| ss_cold | 1.60 | 1.52 | 0.00, 1.61 | pass |

The figures are from the CI run of e48832f (signoff/crossings.toml, integrator1 extracted).

## Mismatch

`make mismatch` ran int1_gain and int2_gain on the extracted integrator1 over 100 fixed-seed mismatch samples at ss_cold and 30 at tt and ff_hot, on an earlier version without the resonator, the split second OTA load and the nf extraction. It was not rerun on this version. Every sample met every row, and no sample was a dead integrator.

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
| sine | whole modulator, -6 dBFS coherent sine at 78.1 kHz (5 cycles in 2048 periods), 2048 cycles after 256, Hann window, SNDR from the bitstream |
| dc_transfer | whole modulator from power-down at +0.75, -0.75, 0, +0.375 and -0.375 FS at each corner, and at +0.75, -0.75 and 0 FS in each mismatch sample, where its offset and gain error read in full, with 0.35 us of power-down before each level, the error of every valid sinc3 word within 256 cycles of pd release, and the model's gap to those words from its DC block runs at the same corner and sample |
| model | block runs of both integrators (DC, AC and .noise), the comparator and DAC (edges, levels and offset), the comparator's input pair (.noise), the retiming delay chain (.noise at each stage's threshold, for the DAC edge jitter) and the comparator's kickback on integrator2's output, each a deck benches/block_*.sp, then the loop model's 65,536-point sine at -6 dBFS with and without the jitter and the kickback, and the scatter of the sine bench's 2048-point record over 200 seeds with the chance of a draw under 62 dB (doc/model.md) |
| power, powerdown | VDDA power while converting, and in power-down with the clock running the IP's whole supply current (VDDA and its vddd pin, the logic on a source of its own) and each input pin's current at +0.75 FS |
| wake | reference current and the summing and output common modes of both integrators to 1% after pd release, at +0.75 FS from a settled power-down and at 0 FS after 1 us of power-down, each wake-up judged over the 4.55 us after its release |
| int1_gain, int2_gain | balance point with the integrator's DC path closed by a servo on its feedback source, DC gain with the measured integrator's gmc on and off (the other held on), net output conductance from the Norton current of the feedback path, offset and gmc tail Vds |
| int1_range | the swing per side of integrator1's output, held by the same servo, at which its DC gain with the transconductors on falls to 30 dB, found by bisection on each side of balance. sine and dc_transfer print y1_peak_v, the largest swing per side from vcm while the loop converts, and rows of the project's own hold both to 0.40 V |
| stability | Tian-probe loop gain of each integrator's differential loop and of each OTA's and transconductor's common-mode loop, on a probed copy of the netlist, at the point where each integrator's outputs are equal, found by operating points on vin and then on vdac |
| startup | bias alone after a 100 us supply ramp |
| comparator, dac, bias, logic_check | block benches that no locked row judges |
| clock | the delay from the clk pin to the comparator's sampling clock and to the DAC edge, and the clock path's current between edges and in power-down, with no row |
| decimator | tonebit_dig against its reference model in Icarus, cycle by cycle, and a reset test from power-up (tests/decimator/, described in doc/logic.md) |
| flow | tonebit_dig through the stock OpenROAD flow on sky130hd, with its route violations and its worst slack at the slow and fast corners (doc/flow.md) |

A bench prints its figures as `name = value`, and the measurement code in tonebit/ (spectrum, word error, settling time, loop gain) turns records into figures. That code has pytest tests in tests/. The planted faults in tests/faults/ are patches that signoff applies to a copy: the bias start-up device removed (startup fails at ss_cold), the second transconductor sized like the first (int2_gain reads a negative net output conductance, so int2_net_conductance fails), the third sinc3 differentiator's delay register loaded on every clock edge instead of once per word (the decimator bench reads failures above 0, so decimator_bench fails), and the second DAC resistor ten times too long (the model's block runs measure c = 0.030 and its SNDR collapses, so sndr fails).

The sine bench resolves the DAC edges by ngspice's tight truncation-error control (trtol 1, which ngspice chooses itself for decks with XSPICE devices), with KLU (`.options xtrtol=1 klu`). dc_transfer runs at trtol 2, because its sinc3 words average out the wider edge spread that this leaves (doc/notes/dc-transfer-trtol.md). In the first 5 us of the sine deck the DAC edge then moves by 0.8 to 1.2 ps rms from cycle to cycle against the clock at tt, 1.5 to 1.7 ps at ff_hot and 4.0 to 4.9 ps at ss_cold, for rising and falling edges (hand runs, schematic, and at tt also extracted). At trtol 7 the edges land up to 0.1 ns off at random, the simulated SNDR falls by more than 20 dB and single sinc3 words scatter by 1 to 2% FS, which is an artefact of the simulator, not of the circuit (doc/notes/dac-edge-truncation-error.md).

Every deck runs in the kit's HSPICE compatibility mode (ngbehavior=hsa): signoff sets it for its runs, the stability command writes it for its own decks, and benches/.spiceinit sets it for decks run by hand in benches/.

Note that ngspice's devices are silent in transient, so no transistor figure here contains thermal noise. The model (doc/model.md) adds noise as estimates from .noise at each corner. The comparator's figure is an estimate from .noise of its input pair at its evaluation bias, and the DAC edge jitter one from .noise of the retiming delay chain with each stage held at its switching threshold.

## Open items

signoff/pending lists every row, block and fault of the specification that is not met or not built, each with its reason. CI prints it in every run.

## Design notes

doc/design_review.rst keeps the cases found by reviewing the plan, with their fixes and the runs that cover them. doc/notes/ keeps a short note on each design failure met, with its cause and fix. doc/logic.md describes the logic, its co-simulation, the measurement commands and the decimator testbench, and doc/model.md the loop model and its sweeps.
