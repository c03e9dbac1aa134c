# tonebit model

The model (tonebit/model.py) runs the loop of tonebit one clock period at a time, with the errors that the block runs measure at one corner: each integrator's leak and second pole, offsets, the retimed DAC edges and levels, and noise. It runs the long spectra and sweeps that the transistor benches cannot afford, and it gives the first settled sinc3 word at a DC input for comparison with dc_transfer. It needs only numpy (matplotlib for the sweeps' plots).

## Equations

With input u and DAC level v in FS, and differential voltages in V, each integrator has its own node x and its OTA's output y one pole later:

```
dx1/dt = a_in (u + offset1 + n1) - a_dac v - r y2 - p1 x1        dy1/dt = w1 (x1 - y1)
dx2/dt = b_y (y1 + offset2 + n2) - b_dac v - p2 x2               dy2/dt = w2 (x2 - y2)
```

w1 and w2 are 2 pi times the poles in hertz. A negative p is a latched integrator. r is the resonator, which feeds y2 back into the first integrator with the DAC's sign. With a positive r, the two integrators form a local loop of negative feedback that rings at f0 = sqrt(r b_y) / (2 pi), and the loop's noise transfer has its zero pair there instead of at DC. A negative r is a resonator wired the wrong way round, and the local loop then has a pole pair in the right half-plane. The resonator's strength is given as g = r VFS / a_dac, the ratio of its gain into the first integrator to the first DAC's, both per volt. The comparator decides sign(y2 + comparator offset + comparator noise) at each rising clock edge n Ts. The retiming flip-flop moves v to the new level at n Ts + dac_rise_s when it rises and at n Ts + dac_fall_s when it falls, and v takes dac_high_fs or dac_low_fs. The input is held over each period. Each DAC edge lands dt later than that, with dt drawn per period from a normal distribution of rms dac_jitter_s, and right after each decision the comparator kicks y2 by comparator_kickback_v times the decision (+1 or -1), after which y2 returns to x2 at w2 as OTA2 restores its output.

The system is linear between edges, so each period is integrated exactly with the matrix exponential of the augmented system [[A, B], [0, 0]]. The transitions for a held level, a rising edge and a falling edge are computed once per parameter set. The jitter enters to first order: an edge dt late holds the old level dt longer, which adds exp(A (Ts - d)) b (v_old - v_new) dt to the period's end state, where b is the DAC's column of B and d the edge's delay. Every state is clipped to plus or minus supply_v at the end of each period, because no OTA swings beyond its rails. An unstable loop therefore settles into a bounded limit cycle and gives a low SNDR rather than diverging.

After reset the integrators start from zero, and the DAC holds the level that the comparator chooses on the reset state (the sign of its offset).

## Parameters

A parameter file holds one `name = value` line per parameter, in SI units. A line that starts with `*` is a comment, and `#` starts a comment anywhere. No parameter has a default, except dac_jitter_s and comparator_kickback_v, which came later. A file without them, such as one written before them or by the DC transfer's block runs, reads them as 0, and the model says so on stderr. A missing, unknown or repeated name, a value that is not a finite number, a clock, supply, input gain, DAC gain or pole that is not positive, a negative noise figure or jitter, a jitter of 1% of the clock period or more, a kickback beyond the supply, a DAC edge outside the clock period, or a high level that is not above the low one, fails with a message that names the file and line.

| Name | Unit | Meaning | Block run |
|---|---|---|---|
| clock_s | s | clock period Ts | the corner's clock |
| supply_v | V | VDDA, which is also the differential full scale and the clip level | the corner's supply |
| int1_input_per_s | V/s per FS | a_in, VFS / (Rin1 C1) | filter: input to y1, mid band |
| int1_dac_per_s | V/s per FS | a_dac, VFS / (Rdac1 C1) | filter: first DAC to y1, mid band |
| int1_leak_per_s | 1/s | p1, G_net1 / C1 | filter: first DAC to y1, mid band over DC |
| int1_pole_hz | Hz | second pole of the loaded first integrator | filter: excess phase from input to y1 at 16 MHz |
| int1_offset_fs | FS | input-referred offset of the first integrator | filter: the input that balances y1 |
| int1_resonator_per_s | 1/s | r, g / (Rdac1 C1) | filter: resonator test source to y1, mid band |
| int2_input_per_s | 1/s | b_y, 1 / (R2 C2) | filter: y1 to y2, mid band |
| int2_dac_per_s | V/s per FS | b_dac, VFS / (Rdac2 C2) | filter: second DAC to y2, mid band |
| int2_leak_per_s | 1/s | p2, G_net2 / C2 | filter: second DAC to y2, mid band over DC |
| int2_pole_hz | Hz | second pole of the loaded second integrator | filter: excess phase from y1 to y2 at 16 MHz |
| int2_offset_v | V | offset of the second integrator, referred to y1 | filter: the second DAC input that balances y2 |
| comparator_offset_v | V | comparator offset, referred to y2 | edges: a ramp of +-100 mV over 40 periods |
| dac_rise_s | s | delay from the clock edge at the clk pin to the mid-swing crossing of a rising DAC edge | edges: 16 alternating decisions of +-200 mV |
| dac_fall_s | s | the same for a falling edge | edges |
| dac_high_fs | FS | DAC high level, with its pulse-area error | edges |
| dac_low_fs | FS | DAC low level, with its pulse-area error | edges |
| int1_noise_fs_rthz | FS/sqrt(Hz) | one-sided noise density of the first integrator, referred to u | filter: .noise from 500 Hz to 250 kHz |
| int2_noise_v_rthz | V/sqrt(Hz) | one-sided noise density of the second integrator, referred to y1 | int2_noise: .noise from 500 Hz to 250 kHz |
| comparator_noise_v | V rms | noise of one decision | comparator_noise: .noise of the input pair at its evaluation bias |
| dac_jitter_s | s rms | jitter of each DAC edge, rising or falling | jitter: .noise of the retiming delay chain at each stage's threshold, over each stage's edge |
| comparator_kickback_v | V | step of y2 per decision, positive towards the decision | kickback: integrator2 driving the comparator, the disturbance's area over a period times w2 |

The first integrator's DC gain, which the sweeps print, is (a_in + a_dac) / (supply_v p1), the summing node's G / C over p1. tests/cases/model_tt.txt holds a synthetic typical set built from the values of an earlier design (Rin1 = Rdac1 = 104 kOhm, C1 = 1.8 pF, R2 = 125 kOhm, C2 = 1 pF, Rdac2 = 354 kOhm, 1.8 V), which give a_in = a_dac = 9.62e6 V/s per FS, b_y = 8e6 1/s and b_dac = 5.08e6 V/s per FS, or c = 0.35. It is for tests and examples, not from block runs. The built design has C1 = 2.48 pF and Rdac2 = 479 kOhm, so a_in and a_dac are 1.38 times smaller and c is 0.26, which keeps the loop's shape (see Resonator).

## Resonator

The resonator (cells/resonator.sp) is a res_high_po line of 658 kOhm per side from y2 into the first tap of each Rdac1 string, counted from the DAC end (ports tapp and tapn of integrator1), crossed like the first DAC. The DAC drives the same tap through one 20.8 kOhm unit, and both currents then share the rest of the string in the same way, so g is the ratio of that unit to the resonator's resistance (0.032) and does not depend on where the tap sits. Only about a fifth of the injected current reaches the summing node, so the line is a fifth as long as a direct one. The load at the tap takes about 2.5% off the first DAC's gain, so integrator1 carries the same 658 kOhm per side as one line between its first input taps, which keeps Rin1 and Rdac1 in ratio (doc/notes/resonator-tap-gain-error.md).

The table and figures below were taken with C1 = 1.8 pF (T1 = 187.5 ns), c = 0.35 and g = 0.023. C1 was then raised to 2.48 pF, because the first integrator swung beyond its OTA's 30 dB range at ff_hot (doc/notes/int1-swing-ff-hot.md). Scaling T1 by k = 1.38 keeps the loop when c is divided by k and g multiplied by k: the swing of both integrators falls by k, and the resonator's zero, at sqrt(r b_y) with r = g/(Rdac1 C1), stays where it was. Hence Rdac2 = 479 kOhm (c = 0.26) and 658 kOhm per side (g = 0.032).

g was chosen with the model from the parameter files of the model bench at each corner before the resonator was added (integrator1 extracted), with r set for each g, as the resonator sweep does. The table gives the mean SNDR of seeds 1 to 4 at 65,536 points, with the measured DAC edges and with dac_rise_s set to dac_fall_s.

| g | f0 at tt (kHz) | tt (dB) | ss_cold (dB) | ff_hot (dB) | tt, equal edges (dB) | ss_cold, equal edges (dB) | ff_hot, equal edges (dB) |
|---|---|---|---|---|---|---|---|
| 0.015 | 116 | 67.9 | 65.4 | 69.2 | 70.0 | 67.9 | 69.9 |
| 0.019 | 131 | 68.3 | 65.2 | 69.3 | 70.1 | 67.9 | 69.8 |
| 0.023 | 144 | 68.4 | 65.6 | 68.6 | 70.6 | 68.6 | 69.4 |
| 0.027 | 156 | 68.3 | 65.7 | 68.1 | 70.1 | 69.2 | 68.3 |
| 0.031 | 167 | 67.9 | 65.8 | 66.9 | 69.7 | 69.1 | 66.8 |
| 0.035 | 178 | 67.5 | 66.1 | 65.6 | 69.0 | 69.0 | 66.1 |

The zero moves with the resistors and capacitors, from 119 kHz at ss_cold to 175 kHz at ff_hot for g = 0.023, so ss_cold would take a larger g and ff_hot a smaller one. g = 0.023 puts the zero at fB/sqrt(3) at tt and gives the best worst corner with equal edges. With the measured edges ss_cold stays near 65.6 dB, because its rising and falling DAC edges differ by 68 ps (doc/notes/resonator-ss-cold-edges.md).

With the resonator built, the model bench reads 68.2, 66.0 and 67.9 dB at tt, ss_cold and ff_hot (schematic, seed 1, g = 0.0231, 0.0237 and 0.0225), and the same parameter files with dac_rise_s set to dac_fall_s read 70.0, 68.1 and 68.7 dB. Over 30 mismatch samples at ss_cold the model reads 61.8 to 67.9 dB with the measured edges (the lowest with 113 ps between them) and 67.0 to 69.2 dB with equal edges (samples sweep, schematic).

With C1 = 2.48 pF, c = 0.26, g = 0.032 and the matched DAC edges, the model bench reads 70.4, 69.8 and 69.0 dB at tt, ss_cold and ff_hot (model bench, integrator1 extracted, hand runs of this version; measured g 0.0318, 0.0326 and 0.0310), against 71.3, 70.3 and 69.2 dB with C1 = 1.8 pF in the CI run of d79d2de.

## Block runs

tonebit/blocks.py measures every parameter at one corner and sample, through the corner header and netlist that signoff supplies, so that integrator1 is its extracted layout. The model bench (`signoff sim signoff/tonebit.toml model --corner tt`) runs it and then the model's sine. Each run is a plain ngspice deck in benches/, which blocks.py copies into the run's blocks folder and runs there, with its log beside it:

| Run | Deck | Circuit | Gives |
|---|---|---|---|
| filter | benches/block_filter.sp | both integrators, integrator1 loaded by integrator2, 100 Ohm sources on the input and both DAC inputs | DC transfer functions, AC from each source from 1 Hz to 1 GHz, .noise of integrator1 |
| edges | benches/block_edges.sp | clock shifter, comparator and DAC with the clock through two kit inverters, both integrators in reset as the DAC's load | DAC edge delays from the clk pin and levels, comparator offset |
| int2_noise | benches/block_int2_noise.sp | integrator2 from a 100 Ohm source | .noise of integrator2 referred to its input |
| comparator_noise | benches/block_comparator_noise.sp | the comparator's input pair and tail, as the netlist gives them, at the start of evaluation | the pair's white input density |
| jitter | benches/block_jitter.sp | one comparator per stage of the retiming delay chain with that stage's input held at its threshold, and one switching with the clock through the clock shifter, its DAC loaded as in the edges run | each stage's threshold, output noise density and edge slope |
| kickback | benches/block_kickback.sp | two copies of integrator2 with the resonator's load on y2, each held 5 mV from balance and driving the comparator as in the modulator, the clock through the clock shifter | the disturbance of y2 that follows the decision |

What changes from one run to the next reaches the decks through includes of fixed names, which blocks.py writes into the blocks folder before each run. The decks themselves are never edited. benches/ holds a version of each include for the schematic at tt, so that you can run a deck by hand there, for example `ngspice -b block_filter.sp` in benches/.

| Include | Holds | Decks |
|---|---|---|
| block_corner.inc | the corner header, with the models, temperature, vdd and vddd | all |
| block_cells.inc | the netlist of the cells | filter, edges, int2_noise, jitter, kickback |
| block_kit_cells.inc | the kit's standard cells from $PDK_ROOT | edges, jitter, kickback |
| block_gcen.inc | gcen_level, the level on gcen, which is vdd, or 0 with --gmc-off | filter, int2_noise |
| block_ac.inc | ac_full, 1 for AC from 1 Hz to 1 GHz and the .noise of integrator1, 0 for AC at 1 to 16 MHz in 1 MHz steps (--dc) | filter |
| block_edge_stimulus.inc | the comparator's input source vdiff and the run's length edge_stop | edges |
| block_comparator_pair.inc | the comparator's input pair and tail from the netlist, renamed for the evaluation bias | comparator_noise |

edge_stop is set as a string in a control section of its include, because ngspice substitutes a numeric control variable with six digits, which would lengthen the run by 5 ps. A deck or include that is missing stops the bench with a message that names the file, before ngspice starts.

In the filter run the resonator that feeds integrator1's taps is driven from its own test source, crossed as in the modulator, and a second resonator loads y2 into the mid-supply source. Driven from y2 itself, the resonator would close a DC path from y2 around integrator1 once the input servo opens, and every fit of integrator2 would fail (doc/notes/resonator-dc-path-in-benches.md). A servo on the input balances integrator1 and is then opened with that input held, so that OTA1's output resistance stays in series with R2 at DC, and a servo on the second DAC input keeps integrator2 balanced. Each transfer into y2 is divided by that servo's sensitivity, as int2_gain does. Each integrator's signal path is fitted to K / (s + p) times one pole: K from 1 MHz, p from K over the DC gain, and the pole from the excess phase at 16 MHz. Each DAC path, and the resonator's path into integrator1, is fitted with its integrator's pole, and the lag that it adds beyond that pole at 16 MHz is printed (dac1_path_lag_deg, dac2_path_lag_deg, resonator_path_lag_deg), because a long resistor adds its own distributed delay. The resonator's g is printed as resonator_ratio. Its lag of 12.1, 16.4 and 8.4 deg at 16 MHz at tt, ss_cold and ff_hot (model bench, CI run of ad4d162) is not modelled, because the path carries only 3% of the first DAC's weight and matters in band, where its lag is below 0.3 deg. The comparator's rms noise is the pair's density over a bandwidth of 1 / (2 t), where t is the earlier of the two DAC edge delays, by which every decision has been made. That is an estimate.

A failed run, a balance point more than 50 mV from zero, an output common mode more than 0.1 V from vcm, a DAC that does not follow the decisions or a fit that does not hold stops the bench with a message, and no parameter is ever filled in.

dc_transfer takes the model's DC transfer in its post, with the same corner header and netlist as its own run, and prints model_gap_pct, the largest difference between the model's first settled word and the transistors' over its five levels. Those block runs (`--dc`) are the filter run's DC transfer functions with AC at 1 to 16 MHz in 1 MHz steps only, for the integration constants and poles, and the edges run. They run no .noise, so the model's DC words are computed without noise. The model bench with `--gmc-off` (bench model_gmc_off, which no row uses) holds both transconductors off, for the sweeps.

## Noise

Noise enters as three seeded sequences, one value per period. The first integrator's noise is added to u and the second's to its input y1, each held over the period with variance S / (2 Ts), so that its one-sided in-band density is the parameter's S. The comparator's noise is added to each decision. The same seed gives the same bits.

Note that these figures are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so the integrators' densities come from .noise at the corner's operating point, and the comparator's rms figure comes from .noise at its evaluation bias, which does not hold for a clocked latch. Every figure that the model prints with noise repeats this caveat.

## Retiming jitter and kickback

The retiming flip-flop takes its clock from a chain of four long-channel inverters and two squaring inverters inside the comparator, and the slow edges of that chain turn device noise into jitter of every DAC edge. ngspice's devices are silent in transient, so the jitter deck estimates it from .noise. Each stage's input is first tied to its output, which settles it at its switching threshold, and is then held there by a noiseless source, so that the stage's output carries its own noise alone. A transient of the same chain, clocked as in the edges run, gives the slope S at which each stage's output crosses its threshold after a rising clock edge, the edge that starts both the rising and the falling DAC edge. A stage gathers its noise current on its load only while its edge lasts, about t = VDDA / |S|, so its output density is integrated from 1 / (2 pi^2 t) up to 100 GHz, where the density falls as 1/f as on a capacitive load. That rms voltage over |S| is the stage's jitter, and the six stages add in power. The static bound, dac_jitter_static_s, integrates from 250 kHz instead, as though every stage sat at its threshold. The clock shifter, the slave latch and the DAC drivers are left out, because their edges are sharp.

The kickback deck runs two copies of integrator2 with the resonator's load on y2, each driving the comparator as in the modulator. A servo on each second DAC input holds one 5 mV above balance and the other 5 mV below, and is filtered over 10 ms, so that it sets the operating point and leaves the integrator free during the run. Half the difference of the two outputs' disturbances after a sampling edge is the part that follows the decision. At tt it is a spike of +0.14 mV about 0.4 ns after the sampling edge and one of -0.17 mV at the reset edge, each about 0.1 ns wide, a tail of -14 uV that decays within about 2 ns, and -0.07 uV left at the next sampling edge. The model takes comparator_kickback_v as the step of y2 whose decay at w2 has the same area over one period, so that the resonator takes the same charge from it.

Note that both figures are estimates. The jitter deck biases each stage at its threshold, where at ss_cold both devices conduct only weakly, so its noise current there is lower than while the edge passes, and the ss_cold figure is the least certain. The kickback deck holds the first integrator's output as an ideal source.

The table gives the model bench at each corner (hand runs of this version, integrator1 extracted, the other blocks from their schematics, seed 1, 65,536 points). jitter_snr_db is the tone over the in-band noise that the jitter alone adds, from its size and the rate of DAC transitions, so it does not depend on the loop's scatter.

| Corner | dac_jitter_s (ps) | static bound (ps) | comparator_kickback_v (uV) | kickback peak (mV) | left at the next edge (uV) | jitter_snr_db | sndr_db | sndr_no_jitter_kickback_db |
|---|---|---|---|---|---|---|---|---|
| tt | 0.96 | 6.6 | -2.0 | -0.17 | -0.065 | 95.7 | 70.89 | 70.61 |
| ss_cold | 0.38 | 5.0 | -1.5 | -0.17 | -0.009 | 103.8 | 69.34 | 69.86 |
| ff_hot | 1.12 | 4.9 | -0.74 | +0.22 | +0.14 | 94.6 | 69.27 | 69.00 |

Both terms are far below the other noise. The jitter's own noise lies 95 to 104 dB below the tone, and what the kickback leaves at the next decision is three orders below the comparator's noise of 0.11 to 0.16 mV rms. The SNDR of one seed with and without them differs by up to 0.5 dB, which is the loop's chaotic scatter, because any change to the loop moves every later decision. Even the static bound of 6.6 ps at tt puts the jitter's noise 79 dB below the tone, which would cost about 0.6 dB.

## Sine scatter

The sine bench converts one record of 2048 points on transistors, and the loop is chaotic, so each CI run is one draw. The scatter command runs the model's sine at the same record over many seeds, each with its own noise and jitter, and gives the chance of a draw under the specification's 62 dB.

```
python3 -m tonebit.scatter PARAMETERS_FILE [--seeds 200] [--first-seed 1] [--points 2048] [--tone-bin 5] [--settle 256] [--limit 62]
```

The defaults are the sine bench's record: tone in bin 5 of 2048 points after 256 periods. The model bench runs it with 200 seeds at each corner, in about 5 s of CPU, and no row judges it. Fewer than two seeds, a seed given twice, fewer than 1024 points, a tone outside the band or a negative settling time fails with a message.

| Figure | Meaning |
|---|---|
| sine_scatter_seeds, sine_scatter_points | the draws and the record |
| sine_scatter_mean_db, sine_scatter_sd_db | mean and standard deviation of the SNDR |
| sine_scatter_lowest_db, sine_scatter_lowest_seed | the lowest draw and its seed |
| sine_scatter_misses | the number of draws under the limit |
| sine_miss_pct | the chance of a draw under the limit, from a normal fit of mean and standard deviation |
| sine_miss_share_pct | the share of draws under the limit |

| Corner | Parameters | mean (dB) | sd (dB) | lowest (dB) | misses of 200 | sine_miss_pct | share (%) |
|---|---|---|---|---|---|---|---|
| tt | CI run of 897e7b0 | 69.93 | 2.09 | 64.14 | 0 | 0.007 | 0 |
| ss_cold | CI run of 897e7b0 | 66.39 | 2.17 | 61.15 | 1 | 2.2 | 0.5 |
| ff_hot | CI run of 897e7b0 | 70.54 | 1.83 | 66.18 | 0 | 0.0002 | 0 |
| tt | model bench, this version | 70.39 | 2.23 | 65.50 | 0 | 0.008 | 0 |
| ss_cold | model bench, this version | 66.35 | 2.20 | 61.91 | 1 | 2.4 | 0.5 |
| ff_hot | model bench, this version | 70.86 | 1.94 | 66.30 | 0 | 0.0003 | 0 |

The first three rows take the parameter files of the CI run of 897e7b0, which hold no jitter or kickback, and the last three the hand runs of the model bench above (integrator1 extracted). At ss_cold about 2% of sine bench runs would read under 62 dB on a draw alone, against at most 0.5%, and signoff/pending keeps that open. Most of the shortfall is the tone, not the record. With the parameters of the CI run of 897e7b0 at ss_cold, a 65,536-point record reads 69.86 dB at the model's own 39 kHz tone but 67.39 dB at 78 kHz and 66.66 dB at 79 kHz, near the sine bench's tone, whose third harmonic lies in band (seed 1, hand runs). At tt it reads 70.61 dB and 68.87 dB, and at ff_hot 69.00 dB and 68.95 dB. The 2048-point mean lies about 1 dB below the long record at the same tone. The sndr row is judged at 39 kHz, so the model's figure there overstates the margin at the sine bench's tone by about 2.5 dB at ss_cold.

## Running it

```
python3 -m tonebit.model PARAMETERS_FILE --sine [--points 65536] [--seed 1]
python3 -m tonebit.model PARAMETERS_FILE --levels 0.75 -0.75 0.375 -0.375 0 [--seed 1]
```

Progress goes to stderr, and figures go to stdout as `name = value` lines, with the noise caveat as a `#` line above the figures that contain noise. A missing or garbled file, an unknown option or a level beyond full scale ends the command with a message and a non-zero exit code.

--sine runs a coherent sine of 0.5 FS (-6 dBFS) at the odd bin nearest 39.06 kHz (bin 81 of 65,536 points, 39.55 kHz), after 512 periods to settle, twice: with noise and without. The spectrum is that of tonebit.spectrum (Hann window, tone in its bin and one each side, band up to 250 kHz).

| Figure | Meaning |
|---|---|
| input_amplitude_fs, input_dbfs, tone_bin, points | the sine |
| signal_dbfs | the tone's level in the bitstream |
| sqnr_db | SNDR of the run without noise |
| sndr_db | SNDR of the run with noise, the figure that the specification's SNDR row judges |
| noise_snr_db | the tone over the in-band noise power that the noise adds |
| noise_resolved | 0 when the noise was not resolved (see below) |
| sndr_no_jitter_kickback_db | SNDR of the same seed without DAC edge jitter and kickback |
| jitter_kickback_cost_db | sndr_no_jitter_kickback_db less sndr_db, mostly the loop's scatter |
| dac_transitions | DAC transitions per period in the run with noise |
| jitter_snr_db | the tone over the jitter's own in-band noise, printed when the jitter is not zero |

The noise alone is the in-band noise and distortion power with noise less that without it. The loop is chaotic, so the two runs' quantization noise differs by its own scatter, a few per cent of its power at 65,536 points. A noise more than about 10 dB below the quantization noise is therefore only roughly measured, and when the difference is not positive, noise_snr_db is reported as sqnr_db, a lower bound, with noise_resolved = 0.

--levels gives the first settled sinc3 word after a wake-up at each DC level, as dc_transfer measures the transistors: the loop starts from reset at edge 48 after pd falls, tonebit_dig samples each decision at the next edge, and its sinc3 runs from edge 56, so the first settled word at edge 248 weighs the decisions of edges 57 to 246. The figures are word_i, error_i_pct and the worst error with its level (error_pct, worst_level). The Python sinc3 (tonebit/decimator.py) follows rtl/tonebit_dig.sv register by register in 20-bit arithmetic.

## Sweeps

`make sweeps` runs the model bench at tt, ss_cold and ff_hot with the transconductors on and off, and at ss_cold over 30 mismatch samples, keeps the parameter files in build/sweeps/parameters, and then runs three sweeps outside CI. Each sweep writes a CSV and a PNG per corner under build/sweeps/ and prints what it runs.

| Sweep | Command | Output |
|---|---|---|
| SNDR against input level, -80 to 0 dBFS in 5 dB steps | `python3 -m tonebit.sweeps level FILE ...` | level_CORNER.csv, .png |
| SNDR at -6 dBFS and DC transfer error against int1's DC gain, 20 to 70 dB, with the measured gmc-on and gmc-off points | `python3 -m tonebit.sweeps gain FILE ... --gmc-off FILE ...` | gain_CORNER.csv, .png |
| SNDR at -6 dBFS for each file, such as mismatch samples | `python3 -m tonebit.sweeps samples FILE ...` | samples.csv, .png |
| mean SNDR at -6 dBFS of seeds 1 to 4 against the resonator's g, 0 to 0.035, with the measured DAC edges and with dac_rise_s set to dac_fall_s, and the g with the best worst corner | `python3 -m tonebit.sweeps resonator FILE ...` | resonator.csv, .png |

The corner is the name of each file's folder, or of the folder above its sample folders, and a gmc-off file is matched to its corner by its folder. A file that does not read, or a point that fails, is printed, written to the CSV (or to SWEEP_unread.csv) with its message, and makes the command exit non-zero. The DC error is the worst of the five dc_transfer levels, each from one first settled word with noise.

## Figures of the synthetic set

The figures below come from the model with tests/cases/model_tt.txt and variants of it, seed 1, 65,536 points. They are not a corner's result, which needs the block runs' parameter files.

| Case | Figure |
|---|---|
| ideal loop (no leak, no second pole, no offset, no noise, exact levels, no resonator), c = 0.35, d = 0 | SQNR 68.9 dB |
| the same with both DAC edges 2 ns late | SQNR 69.4 dB |
| the ideal loop with a resonator of g = 0.023 (f0 = 157.8 kHz) | SQNR 72.5 dB |
| the ideal loop with g = -0.023 | SQNR 64.8 dB |
| synthetic typical set (g = 0.023) | SNDR 69.4 dB, SQNR 70.2 dB, noise SNR 77.1 dB |
| synthetic typical set without the resonator | SNDR 67.4 dB, SQNR 67.8 dB |
| synthetic typical set with int2_dac_per_s ten times smaller (c = 0.035) | SNDR 26.5 dB, a bounded limit cycle |
| synthetic typical set, worst first settled word over the five DC levels | 0.49% FS at +0.75 FS (0.30% FS without the resonator) |
| first integrator at 30 dB instead of 47 dB (gain sweep, 16,384 points) | SNDR 69.1 dB, DC error 1.9% FS |

Note that rise and fall delays that differ cost SNDR through the second harmonic, because each DAC transition then adds a fixed area error and the number of transitions follows the signal. In the synthetic set, 30 ps of difference costs 2.0 dB, and 100 ps costs 8.3 dB.

The resonator costs some DC accuracy. Its loop filter has no pole at DC, so the mean DAC level differs from a DC input by g times the mean of y2 over VFS, and with a single-bit quantizer the mean of y2 follows the input (about 0.07 of the level at tt). On the noiseless DC parameters of the CI run of cd729a3, that term takes 0.22%, 0.16% and 0.27% of the level off the first settled word at +0.75 FS at tt, ss_cold and ff_hot, about as much as the first integrator's finite DC gain (doc/notes/dc-transfer-resonator-dc-term.md).

A 65,536-point sine (two runs of 66,048 periods) takes 0.74 s on this project's machine, and 70,000 periods of one run take 0.39 s.

## Limits

The model leaves out the following, which the transistor benches cover where the specification asks:

- the OTAs' and transconductors' nonlinearity and slewing, since each integrator is linear up to its clip at the supply
- any dependence of the leak, pole or offset on the integrator's output swing, since each is one number per corner
- jitter of the clock, the DAC edge jitter beyond the retiming delay chain's estimate, and any dependence of the DAC edge on the comparator's decision time
- the DAC's finite on-resistance as a current error that follows the integrator's summing node
- thermal noise that is not white in band (flicker noise), and the noise folded by the clocked comparator beyond its .noise estimate
- the bias and common-mode loops, so wake settling and power-down are not modelled
- the input source's 100 Ohm and the input common mode
