Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation against the specification. A second reading of the plan later added the cases R13 to R15, and a reading of the plan for the remaining work, with simulations of the built schematics at crossings, added R16 to R21. A review of the landed design by short runs of its benches at single corners and by reading its netlists and layout script, and a reading of the plan for the margin, extraction and current-sense work, added R22 to R36, and a review of the margin work's landing added R37 to R40, and a wake-up run at a crossing added R41. Each row gives the failing case, its severity, the fix taken into the design, the run that covers it, and the status of that run. A status names the bench and corner that made its figure, and a figure comes from the schematic unless it names the extracted integrator1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Status
   * - R1
     - At +0.75 FS with the DAC opposing, a 48 uA OTA1 tail leaves the first summing node no virtual ground at ss_cold, where the constant-gm bias falls to about 0.7 of typical.
     - high
     - OTA1 tail of 249 bias units, 300 uA at tt and about 210 uA at ss_cold, so the demand of about 21 uA per side stays far under half the tail. The tail was first 100 uA, and was tripled for the linearity of the summing node (doc/notes).
     - dc_transfer and sine at ss_cold.
     - dc_transfer at ss_cold: worst error 0.30% FS. sine at ss_cold: 63.3 dB (both CI run of this version; dc_transfer at ss_cold 0.29% FS).
   * - R2
     - A gmc device at 3 uA needs 0.35 V of overdrive, pushing its tail into triode at ss_cold, so x falls to about 0.54.
     - high
     - gmc pair of lvt units at the beta multiplier's current density (gm/Id near 14, L = 5 um), tail from the same bias units.
     - int1_gain and int2_gain print the gmc tail Vds at every corner.
     - gmc tail Vds at least 0.174 V at ss_cold and 0.277 V at tt over 10 samples (int1_gain and int2_gain, CI run).
   * - R3
     - The DC budget ignored the gmc offset, which enters with weight 2x, and the Rin/Rdac ratio.
     - high
     - gmc1 pair of three 5.5 um2 units per side (16.5 um2), loads of 15 um2 per unit, Rin and Rdac from identical 20.8 kOhm units.
     - int1_gain offset over 10 samples, dc_transfer_mismatch.
     - offset of integrator1 referred to its input within -3.2 to +3.9 mV differential (0.2% FS) over 10 samples at each corner (int1_gain, CI run); dc_transfer_mismatch 0.17 to 0.43% FS over 5 samples at tt (CI run). The 30-sample sweep is not built yet.
   * - R4
     - OTA1's output resistance in series with R2 makes G2(0) about half of G2 in band, so a gmc shared with int1 latches int2.
     - high
     - gmc2 of one unit against three in gmc1, sized against G2(0) of about 9.5 uS. R2 = 125 kOhm and Rdac2 = 354 kOhm keep G2(0) well below G1 even with the 300 uA OTA1, whose output resistance is set mainly by its res_high_po sense resistors and pair.
     - int2_gain fed from an integrator1 instance, int2_net_conductance at every corner and 10 samples, fault gmc2_like_gmc1.
     - int2 net conductance 108 to 148 nS over 10 samples at each corner (int2_gain, CI run). The fault gmc2_like_gmc1 gives int2 a net conductance of -160 to -242 nS at tt, ss_cold and ff_hot, and fails int2_net_conductance (int2_gain with the extracted integrator1 as its source, hand runs, 2 samples).
   * - R5
     - The loop runs open during wake, so the first decimated word is off by 3 to 4% FS.
     - high
     - Integrators shorted in power-down and for 48 cycles after pd falls; the decimator leaves reset 8 cycles later.
     - dc_transfer from power-down at five levels over +/-0.75 FS.
     - met: dc_transfer worst error 0.24, 0.30 and 0.24% FS at tt, ss_cold and ff_hot, and 0.17 to 0.43% over 5 samples at tt (CI run). The earlier 3.26% at ff_hot was an overload of the second integrator, mended by a larger C2 (doc/notes).
   * - R6
     - DAC outputs driven low in power-down draw 11 uA from the input through Rin and Rdac.
     - high
     - Both devices of every DAC driver off in power-down, integrators shorted, so every resistor-joined node rests at the input common mode.
     - powerdown at every corner with +0.75 FS applied, printing idd_ua and input_ua.
     - powerdown: input_ua 0.0007, 0.0004 and 0.40 uA at tt, ss_cold and ff_hot (hand runs, integrator1 extracted), after the resonator lines and the tap load were opened in power-down (R38) and a PMOS was put beside each power-down short.
   * - R7
     - Straight from the SR latch, the DAC edge moves with the decision time, about 49 dB below a -6 dBFS tone.
     - high
     - Master-slave retiming flip-flop clocked about 2 ns after sampling from a delay chain. The master captures one bit, and q and qb come from the two nodes of a symmetric slave through equal inverters, so that a slow decision can only repeat a bit (R22, R31).
     - comparator bench (retime_spread_ps) at every corner, sine.
     - comparator bench at tt: retiming spread 6.3 ps from 0.1 to 700 mV and no wrong bit (hand run). sine: 65.9, 63.3 and 65.2 dB at tt, ss_cold and ff_hot with the 4096-point record (CI run of this version).
   * - R8
     - An all-ones bitstream sums to exactly 2^18, which wraps in 19-bit signed arithmetic.
     - medium
     - 20-bit signed sinc3.
     - decimator bench (all-ones and all-zeros groups), logic_check.
     - met: all 40 all-ones words are exactly +2^18 (262144) and all 40 all-zeros words exactly -2^18, with checks 2009, failures 0 and reset_unknowns 0 (decimator bench at tt, CI run of b8206d4). logic_check gives exactly +0.5 FS for a +0.5 FS pattern (hand run).
   * - R9
     - DAC transitions make the cycle-averaged supply current ripple by 2%, so it never settles to 1%.
     - medium
     - Wake judged on the reference current and the output common modes of both integrators, each averaged over clock periods, as the specification states. The summing common modes are printed beside the row and judge nothing. integrator1 takes 9.6 uA from the bias, so that its large mirrors charge their gates quickly on a wake-up (doc/notes/wake-bias-mirror-charging.md).
     - wake at every corner, at +0.75 FS from a settled power-down and at 0 FS after 1 us of power-down.
     - met: wake 1.62, 1.62 and 1.62 us at tt, ss_cold and ff_hot with the extracted integrator1 (CI run of e48832f). Before integrator1 took 9.6 uA it took 2.13 us at ss_cold.
   * - R10
     - In an open-loop DC test the gmc offset rails the output, and the measured boost collapses.
     - medium
     - int1_gain and int2_gain find the balance point with the integrator's DC path closed before taking gain and net conductance.
     - int1_gain and int2_gain over 10 samples at every corner.
     - met: all 60 samples found their balance point with the sweeps of the earlier benches (int1_gain and int2_gain, CI run), and every sample at tt, ss_cold and ff_hot finds it with the DC path closed (3 samples, hand runs).
   * - R11
     - The power items added to 0.30 mW against a stated 0.8 mW.
     - minor
     - Budget restated.
     - power at tt.
     - power at tt: 0.98 mW against the 1.7 mW limit (CI run of this version). The 300 uA OTA1 puts it above the 0.8 mW design cap.
   * - R12
     - Ideal-loop SQNR at -6 dBFS is 70 dB, and a 0.25 Ts delay costs 7 dB.
     - high (stretch)
     - Retiming at about 2 ns. c = R2/Rdac2 = 0.35, chosen by a sine sweep of c at tt (0.27 to 0.35).
     - sine at every corner, model bench at every corner.
     - met for the binding row: the model reads 66.0, 64.1 and 66.5 dB at tt, ss_cold and ff_hot with c measured at 0.353 (model bench, CI run of this version), and 13 to 19 units of Rdac2 all read within 1 dB of the 17 drawn, so c stays. The stretch row (68 dB) is not met. At ss_cold the 3.1 to 3.2 ns retiming delay costs about 3.5 dB in the model (doc/notes/sine-ss-cold-margin.md).
   * - R13
     - The drawn-block configuration holds only gain_boost, which reads a large boost for a latched integrator (x from 1 to 1.31).
     - high
     - int1_gain and int2_gain print a latched integrator's net conductance as the negative figure it is and print no boost for it, so a latched integrator can never pass. The locked drawn-block limits are not the project's to change.
     - int1_gain, fault gmc2_like_gmc1 on int2_gain.
     - the gmc2 fault gives int2_gain a negative net conductance and no boost at tt, ss_cold and ff_hot (hand runs of the closed-loop bench). The drawn integrator1's configuration holds the locked gain_boost row only, and signoff/tonebit.toml judges net_conductance on the same extracted netlist.
   * - R14
     - Switching the load integrator's gmc with the measured one adds about 9 dB of false boost.
     - high
     - int1_gain switches only the measured integrator's gcen and holds the load's high in both measurements.
     - int1_gain.
     - met: int1_gain drives the two gcen pins from separate sources and holds the load high in both measurements.
   * - R15
     - valid was undefined for the two unsettled words after a wake-up, so a duty-cycled user could read 0.13 FS.
     - high
     - valid stays low until the first settled word, cycle 248, and dc_transfer judges every word with valid high.
     - decimator bench, logic_check, dc_transfer.
     - met: valid stays low until cycle 248 and rises exactly there in each of the 182 wake-ups that stayed awake that long, and valid, data, pd and rst agree with the reference model in every cycle, with checks 2009 and failures 0 (decimator bench at tt, CI run of b8206d4). logic_check, run by hand at tt, ss_cold and ff_hot, puts the first valid word at cycle 248 in both wake-ups, and dc_transfer judges every valid word.
   * - R16
     - The first landing's CI costs about 253 CPU-minutes, and a machine of this kind can be three times slower with only 2 cores against a 120-minute limit.
     - high
     - sine and dc_transfer resolve the DAC edges by ngspice's tight truncation-error control with KLU instead of 36 timestep breakpoints a period, and dc_transfer drops the cycles after the first settled word (doc/notes/dac-edge-truncation-error.md). The drawn integrator1 is simulated from the project's own extraction with parallel fingers merged, 110 devices instead of 460. .ci/run prints the analysis time of every run and the CPU of the whole run.
     - .ci/run, sine and dc_transfer at every corner.
     - open: in the CI run of b8206d4, with the model, its block runs, the decimator bench and the flow, the whole CI took 232.9 CPU-minutes and 55.9 minutes, 88% of the 264.5 CPU-minutes of the main before the drawn integrator, against 60% aimed at before the model and 75% with it. The model's own share is small: its block runs take about 44 s at each corner, those of dc_transfer about 45 s in each of its eight runs, and the model's sine about 1 s. dc_transfer runs at trtol 2 (555 to 599 s each, about 17% less, doc/notes/dc-transfer-trtol.md). The sine still costs 2323 to 2375 s per corner and per clock period about 77% of the breakpoint version, not 40%.
   * - R17
     - With gc above G the open-loop balance sweep follows a latched branch, so the net conductance read there is positive and a latched integrator can pass.
     - high
     - The gain benches close the integrator's DC path during the balance search by a servo on its feedback source and read the net conductance there, negative under the fault (doc/notes/gain-bench-closed-loop.md).
     - fault gmc2_like_gmc1 failing spec:int2_net_conductance.
     - met: under the fault gmc2_like_gmc1, int2_gain prints g_net_ns of -205.4 and -202.6 nS at tt, and int2_net_conductance fails (int2_gain with the extracted integrator1 as its source, hand run, 2 samples).
   * - R18
     - The plan's model fault (gmc2 sized like gmc1) cannot move the model's SNDR by more than a fraction of a dB.
     - high
     - The model fault is the second DAC resistor ten times too long, which the model measures through its own block runs.
     - fault rdac2_ten_times failing spec:sndr.
     - met: with the fault the model's block runs measure c = 0.030 and its SNDR falls to 24 dB at tt (model bench, hand run with the patch), and the fault was caught at every corner (faults group of the CI run of this version).
   * - R19
     - A layout fault patched into a copy is not caught when the layout was built before signoff and is not rebuilt in the copy.
     - high
     - The fault entry carries build = "make layout" and the layout key names the file that this build writes. The layout target empties its folder first, because Magic otherwise reads the cells of an earlier run.
     - fault gmc_uncrossed in signoff/integrator1.toml.
     - met: signoff run signoff/integrator1.toml caught the fault by lvs, and DRC, LVS and the extracted gain bench passed (SIGNOFF PASS in the CI run of this version).
   * - R20
     - A 2048-point sine record leaves 13 noise bins in band, so the SNDR scatters by about 2 dB rms with the input phase and a met row can fail on the draw alone.
     - high
     - The sine record is 4096 points after 256 settling cycles, with 5 input cycles, and the DAC edge spread may not grow beyond 11 ps rms.
     - sine at every corner.
     - open: the 4096-point record still scatters by 2 to 4 dB. It read 65.9, 63.3 and 65.2 dB at tt, ss_cold and ff_hot in the CI run of a686d17, and 62.4, 61.6 and 69.2 dB in the CI run of this version, whose only change to the simulated netlist is the extracted integrator1's capacitor numbering. The model's 65,536-point record reads 66.0, 64.1 and 66.5 dB. The miss at ss_cold stands in signoff/pending (doc/notes/sine-ss-cold-margin.md).
   * - R21
     - At ff, 125 C and 1.62 V with res and cap low, ota1's common-mode pair left its tail at 35 mV and the output common mode at 0.28 V, while the gain rows still read as met.
     - high
     - The common-mode pairs of ota1 and ota2 were widened and shortened for tail headroom, their sense bypass capacitors doubled for margin (doc/notes/ota-common-mode-tail-headroom.md), and the gain benches print no figure for an integrator whose output common mode is more than 0.1 V from vcm or whose uncompensated gain has collapsed (doc/notes/gain-bench-dead-integrator.md).
     - int1_gain, int2_gain and stability at every crossing, kept as rows in signoff/crossings.toml (crossings section of the README).
     - met for the gain benches at every crossing (extracted integrator1, nominal, hand runs), and the seven crossing rows passed (SIGNOFF PASS for signoff/crossings.toml in the CI run of this version). The second OTA's common-mode margin is under 45 deg at 1.98 V at several crossings, listed in signoff/pending with its figures.
   * - R22
     - The differential DAC's rising transitions centred 38, 68 and 20 ps before its falling ones at tt, ss_cold and ff_hot, and 126 ps in one mismatch sample at ss_cold (61.5 dB in the model), because qb was made from q by one more inverter.
     - high
     - The master captures one bit, two equal inverters give both polarities to a symmetric slave whose two nodes switch through equal pass gates, q and qb are equal inverters on those nodes, and the slave's keepers carry dummies that match the power-down devices (doc/notes/dac-edge-asymmetry.md).
     - model edges run at every corner (row dac_edge_difference, at most 10 ps), and 30 samples at ss_cold.
     - met: rise minus fall 0.83, 0.30 and 0.02 ps at tt, ss_cold and ff_hot (row dac_edge_difference in the CI run of cd729a3), and at most 14.5 ps over 30 samples at ss_cold (model bench, hand run of cd729a3, integrator1 extracted). The comparator decides 1 mV in 1.26 ns at ss_cold and retimes it at 2.68 ns (comparator bench, hand run).
   * - R23
     - A 4096-point transistor sine of this chaotic loop scatters by about 1.4 dB rms, so at ss_cold about one CI run in 25 read below 62 dB on the draw alone.
     - high
     - Margin: matched DAC edges (R22) and a resonator that sets a noise-transfer zero in band (R36), so that the model reads at least 68 dB at every corner. The record stays at 2048 points, and the model bench prints the chance of a miss.
     - model at every corner; the scatter over 200 seeds at the record length used, printed by the model bench.
     - open: the model reads 70.9, 69.3 and 69.3 dB at tt, ss_cold and ff_hot with the DAC edge jitter and kickback (model bench, CI run of 863e207, integrator1 extracted). Over 200 seeds of the sine bench's record (2048 points, 78.1 kHz) the model scatters to 70.4, 66.4 and 70.9 dB mean with 2.2, 2.2 and 1.9 dB standard deviation, lowest 65.5, 61.9 and 66.3 dB, so one CI run misses 62 dB with a chance of about 2.4%, nearly all at ss_cold, against at most 0.5% (signoff/pending, sine_miss_chance). At ss_cold the model reads 67.4 dB at 78 kHz over 65,536 points against 69.9 dB at its 39 kHz tone, because the third harmonic of the sine bench's tone lies in band. The transistor sine read 67.7, 65.0 and 70.9 dB in that run. A shorter record scatters more (1024 points: 3.1 dB at ss_cold), so the record stays at 2048 points (doc/notes/ci-budget.md).
   * - R24
     - At ff, -40 C, res and cap high and 1.98 V the second OTA's common-mode loop kept 39.8 deg, with its load-gate pole below the crossover.
     - high
     - Only half of each ota2 load is steered by the common-mode loop, and the other half is held by a fixed mirror, which halves the loop's gain and the capacitance on the load gates (doc/notes/ota2-common-mode-high-supply.md).
     - stability at all sixteen crossings, rows in signoff/crossings.toml at both supplies.
     - met: int2_cm at least 66.3 deg and int1_cm at least 48.2 deg over all sixteen crossings (stability, hand runs, integrator1 extracted, before the resonator and the matched edges were merged). In the CI run of cd729a3 the seven 1.98 V crossing rows read int2_cm 65.0 to 71.0 deg and int1_cm 54.3 to 58.2 deg (signoff/crossings.toml, SIGNOFF PASS). The split load read 4.38 us in wake at ff_hot with the old comparator, whose unequal DAC edges kicked the output common modes, and 0.83 us with the matched edges (wake, hand run, doc/notes/wake-ff-hot-ota2-load-split.md).
   * - R25
     - Magic's merged lines gave a node's whole diffusion area to one finger and ngspice multiplied it by M: ota1's outn carried 252 um2 of junction area against 56 um2 on outp, its tail 1,199 um2, and each line with M drew one finger's mismatch for all copies. Each C1 half also carried 78 fF of plate coupling that the kit's model already holds.
     - high
     - Magic writes the cell hierarchically, and tonebit.extraction merges each multi-finger device into one nf line with its summed width and areas, keeps single-finger devices apart and drops a MIM device's own plate coupling (doc/notes/extraction-merged-junction-area.md).
     - junction areas of the two netlists, int1_gain's offset spread over 30 samples, extracted and schematic.
     - met: outp and outn 42.0 and 42.0 um2, the tail 174 um2 (tonebit.extraction areas). Offset sigma over 30 samples at tt: 3.33 mV with the merged lines, 4.19 mV with the nf lines, 3.68 mV on the schematic (int1_gain, hand runs), within the 13% sampling error of 30 samples.
   * - R26
     - Magic wrote the extracted capacitors in another order in every build, so every CI run of one commit drew a different transistor sine.
     - medium
     - The flattened netlist is written sorted by nets and values (doc/notes/extraction-order.md).
     - tests/test_extraction.py builds the layout twice and compares the netlists byte for byte.
     - met: the two builds are byte-identical (pytest).
   * - R27
     - The drawn integrator is one long row: sumn couples 93 fF to outn and sump 0.8 fF to outp, the dummies sit in their own rings, each gmc pair is one device per side and the C1 halves are translated, not mirrored.
     - medium
     - The core is redrawn compact and mirrored, with common-centroid pairs and shielded mirrored sum and output pairs.
     - the extracted coupling table per net pair, lvs and drc.
     - open: belongs to the next drawing (signoff/pending, integrator1_matching). The input tap load added here is drawn in the same row.
   * - R28
     - `make run` on a fresh clone stopped at once, because its sine needs the extracted integrator1.
     - medium
     - The target builds the layout, states its cost on one core before it starts and where to watch its progress.
     - `make run` on a fresh clone with an empty HOME.
     - met: it built the layout and ran the sine at tt to its spectrum, 2358 s of analysis time, 62.7 dB on the loop before the matched edges and the resonator (hand run on a fresh clone, integrator1 extracted).
   * - R29
     - In power-down the vcm divider switches off at both ends, so vcm floats (1.09 V after 1 us) and no bench woke from where leakage takes it.
     - medium
     - In power-down a long NMOS switch holds vcm at vssa. The off-current of the divider's top switch flows through it (R37).
     - wake from vcm pulled to 0 and to VDDA before release.
     - met: wake_vcm at ss_cold settles in 1.62 us from vcm pulled to vssa and to VDDA, vcm itself in 1.28 us (hand run), row wake_from_vcm_rails in signoff/crossings.toml.
   * - R30
     - The retiming delay chain's slow edges turn noise into DAC edge jitter that no bench sees, and the comparator's kickback on y2 is judged nowhere.
     - medium
     - The model carries edge jitter from .noise of the delay chain and the kickback from the comparator bench.
     - the model's SNDR with and without both terms at every corner.
     - met as an estimate: the DAC edge jitter is 0.96, 0.38 and 1.12 ps rms per edge at tt, ss_cold and ff_hot (static bound 6.6, 5.0 and 4.9 ps), its own in-band noise 95.7, 103.8 and 94.6 dB below the tone, and the kickback leaves a step of -2.0, -1.5 and -0.74 uV on y2. The model reads 70.9, 69.3 and 69.3 dB with both and 70.6, 69.9 and 69.0 dB without, the same seed, and the difference is the loop's scatter (model bench, CI run of 863e207, benches/block_jitter.sp and benches/block_kickback.sp, doc/model.md). The sndr row judges the figure with both.
   * - R31
     - q and qb from two flip-flop halves that capture separately would bring back both DAC outputs low for half a period near a zero input.
     - high
     - One captured bit is the only source of both outputs, with paths of equal delay after the split (R22).
     - the share of time that d1p and d1n sit at one level, in a whole-modulator deck at 0 and +0.75 FS.
     - met: 0.0089% and 0.0019% of the conversion time at 0 and +0.75 FS at tt, against 0.08% before (hand run of a whole-modulator deck, integrator1 extracted).
   * - R32
     - In the current-sense mode with Rin1 disconnected, x reaches 1.7 and integrator1 latches.
     - high
     - Rin1's outer ends switch to vcm in that mode.
     - int1_gain in the current-sense mode at every corner and sample.
     - open: belongs to the current-sense mode, not built yet.
   * - R33
     - Chopping only the front end leaves ota1's and gmc1's offsets at their rail-mode share of a much smaller full scale.
     - high
     - The first stage is chopped too, on the front end's clock and phase.
     - offset over mismatch in the current-sense mode, chopping on and off.
     - open: belongs to the current-sense mode, not built yet.
   * - R34
     - The CPU cap does not close: the shorter sines alone leave about 178 CPU-minutes before the new mode's benches.
     - high
     - A bench-by-bench budget with the cuts from the whole-circuit decks' cost per period and record length.
     - .ci/run's CPU report (process CPU of every run, summed by bench) and the README's table, side by side with d79d2de.
     - open: the CI run of 863e207 took 272.4 CPU-minutes and 60.6 minutes on 8 cores (344.0 and 71.0 for 897e7b0, 424.4 and 87.3 for d79d2de), against 120, 20 per run and 30. The three sines take 107.4 CPU-minutes (35 to 38 each) and dc_transfer 112.4. The README's table gives every bench, and doc/notes/ci-budget.md shows that even at the cost per period of 60ae26f the sines and dc_transfer alone would take about 145 CPU-minutes. The stability bench fell from 3203 s for 12 runs to 125 s for 21. Every bench has a time guard of at most 60 minutes. In the landing CI run of e48832f, on a machine that took 2.1 times the CPU, all three sines reached theirs; every other simulation guard now stands at least 1.5 times above that run's longest run of its bench, and the sine deck's device bypass cuts its CPU by 27% (first 8 us, hand runs), an estimated 56 minutes on that machine against its 60.
   * - R35
     - With the logic supply at 1.62 V and VDDA at 1.98 V at ff and 125 C, the power-down switches were only partly off and powerdown read 35 uA.
     - high
     - pd, rst, clk and gcen are shifted into the VDDA domain by cross-coupled level shifters that draw no static current, through a vddd pin of tonebit, and the clock is stopped on the logic side in power-down (doc/notes/logic-supply-split-powerdown.md).
     - powerdown, wake and the gain benches with the supplies split both ways at ff and 125 C, rows in signoff/crossings.toml.
     - met: powerdown 1.34 and 1.01 uA (VDDA and vddd together), wake 0.85 and 0.97 us, int1 boost 15.2 and 13.8 dB with the logic at 1.62 V and VDDA at 1.98 V and the reverse, at ff and 125 C (rows in signoff/crossings.toml, CI run of 897e7b0). The gain benches drive gcen at the VDDA level, because a shifter on gcen once settled in a false state between the benches' DC operating points.
   * - R36
     - The current-sense mode needs at most 8 uV rms at the sense inputs at 1.62 V, and a resonator drawn as a T network with Rin1-sized arms would add about 9.4 uS at the summing node and take the boost to 7.3 dB.
     - medium
     - The resonator (658 kOhm per side, g = 0.032 with T1 = 258 ns) injects from y2 into the first taps of the Rdac1 strings, where only about a fifth of its current reaches the summing node, and the same load is drawn between the first input taps so that Rin1 and Rdac1 stay in ratio (doc/model.md). The noise case belongs to the current-sense mode.
     - int1_gain with the resonator at every corner and sample; the current-sense model at ss_cold.
     - met: gain boost 14.5 to 17.1, 12.6 to 15.3 and 14.6 to 16.6 dB and net conductance 62.7 to 89.2, 70.6 to 106.0 and 76.1 to 99.5 nS at tt, ss_cold and ff_hot over 10 samples with the resonator attached (int1_gain, schematic, hand runs). The noise case is open with the current-sense mode.
   * - R37
     - The vcm hold pulls vcm to vssa, so the whole supply stands across the divider's 16/0.15 um top switch, whose off-current runs through 75 kOhm into the hold: the bias block draws 1.94 uA in power-down at ff_hot.
     - high
     - The top switch is 27/0.25 um, which leaks 0.3 nA with 1.98 V across it at ff and 125 C and keeps its on-resistance equal to the bottom switch's.
     - powerdown at ff_hot and both supply splits against the 2.5 uA design target; bias, wake and wake_vcm.
     - met: powerdown 1.34 uA at ff_hot and 1.34 and 1.01 uA with the supplies split (VDDA and vddd, CI run of 897e7b0), wake_vcm at ss_cold 1.64 us (same run). Bias block 0.012 uA in power-down at ff_hot, vcm 0.90000, 0.80974 and 0.99029 V at tt, ss_cold and ff_hot (bias bench, hand runs).
   * - R38
     - With both integrators shorted in power-down, each crossed resonator line and the input tap load join the inp and inn sides: 3.06 uA out of inp and 3.65 uA into inn at ff_hot.
     - high
     - Each resonator line opens at its y2 end through a transmission gate, and the tap load through two of the same in series, so that both loads stay equal in conversion. A PMOS beside each power-down short holds the higher side at its input, so that the OTA loads' leakage does not cross to the other pin.
     - powerdown prints inp_ua, inn_ua and input_ua, and the rows powerdown_input and powerdown_input_split_supply hold input_ua to 0.5 uA.
     - met: input_ua 0.0007, 0.0004 and 0.40 uA at tt, ss_cold and ff_hot, 0.40 and 0.42 uA with the supplies split (CI run of 897e7b0, integrator1 extracted). The model at tt reads a resonator ratio of 0.03176 against 0.03178 before (hand run).
   * - R39
     - The IP's vddd pin draws 0.97 uA in power-down at ff_hot, which the bench fed from the logic's source, so VDDA and vddd together read 5.00 uA against 5 uA.
     - high
     - powerdown.idd_ua is VDDA and the IP's vddd pin together, with the logic on a source of its own. The level shifters' input inverters and the bias, OTA and gmc inverters whose PMOS is off in power-down are 0.18 um long.
     - powerdown at ff_hot and both splits, rows powerdown_target and powerdown_target_split_supply at 2.5 uA.
     - met: 1.34 uA at ff_hot (1.30 from VDDA, 0.039 from vddd), 1.34 and 1.01 uA with the supplies split (CI run of 897e7b0, integrator1 extracted). The clock shifter took the clock-stop gates' 0.35 uA off vddd.
   * - R40
     - The whole modulator costs 1.72 to 1.83 times as much per clock period as 60ae26f. The clock crossed nine switching nodes between the pin and the sampling clock, with a double inversion and a second pd gate in the comparator, so the StrongARM's events no longer fell on the pin edge's timepoints, and 578 coupling capacitors hung on the tap load's inner nodes, each on its own channel track.
     - high
     - The clock shifter gates the clock once on the logic side and drives the sampling clock itself (doc/notes/clock-path-cost.md), the comparator's pd gate and clock buffer are gone, and the tap load is drawn as two lines joined end to end without inner tracks. Every clock-path node carries a wire-load estimate, and the dummy inverter on qb drives a copy of the output buffer's second inverter.
     - one 128-period window of the sine deck at tt, old and new side by side by process CPU; benches/clock.sp for the delay from the pin; the CI's CPU report.
     - open: 1.32 times the CPU per period of 60ae26f (781 against 737 iterations per period, hand runs side by side, integrator1 extracted), against at most 1.0. In the CI run of 863e207 the sine took 0.89 to 0.99 s of CPU per period and dc_transfer 0.71 to 0.83. Timepoints gather in the 3 ns after each clock edge, about 80 after the rising and 60 after the falling edge out of 152 a period. Gear integration took 1.29 s per period against 0.88 s, and the model gives retiming on the falling edge 63.0, 64.8 and 58.2 dB with c re-tuned to at best 65.4 dB, so neither is taken (doc/notes/ci-budget.md). The sampling clock follows the pin by 0.10, 0.16 and 0.09 ns at tt, ss_cold and ff_hot (benches/clock.sp, hand runs). The CPU budget stays in signoff/pending.
   * - R41
     - Wake at ss, 125 C, 1.62 V, rc low: output common modes settled in 2.12 us.
     - medium
     - While rst is high, each gmc's pg joins its diode (doc/notes).
     - wake_passives_low_hot.
     - met: 1.57 us (wake, CI run of e48832f).
