Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation against the specification. A second reading of the plan later added the cases R13 to R15, and a reading of the plan for the remaining work, with simulations of the built schematics at crossings, added R16 to R21. Each row gives the failing case, its severity, the fix taken into the design, the run that covers it, and the status of that run. A status names the bench and corner that made its figure, and a figure comes from the schematic unless it names the extracted integrator1.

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
     - powerdown: 0.096, 0.012 and 1.97 uA from VDDA and 0.047, 0.0003 and 0.56 uA from the input at tt, ss_cold and ff_hot (CI run), after the sense strings were given power-down switches.
   * - R7
     - Straight from the SR latch, the DAC edge moves with the decision time, about 49 dB below a -6 dBFS tone.
     - high
     - Master-slave retiming flip-flop clocked about 2 ns after sampling from a delay chain, with qb taken from q so that a slow decision can only repeat a bit.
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
     - wake at every corner with inputs of 0 and +0.75 FS.
     - met: wake 1.13, 1.61 and 0.87 us at tt, ss_cold and ff_hot with the extracted integrator1 (CI run of this version). Before integrator1 took 9.6 uA it took 2.13 us at ss_cold.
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
