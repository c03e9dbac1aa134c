# tonebit logic and measurements

## Logic

tonebit_dig (rtl/tonebit_dig.sv) wakes the modulator, holds its integrators in reset while the bias settles, and decimates the bitstream by 64 with a sinc3 filter. A 1 from the comparator counts as +1 and a 0 as -1. The filter works in 20-bit signed arithmetic, because a constant +1 input sums to exactly 2^18, which is full scale (+1.0).

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 32 MHz clock, the same as the IP's |
| enable | in | 1 | asynchronous request to convert |
| bitstream | in | 1 | comparator output |
| pd | out | 1 | power-down of the IP, high while enable is low |
| rst | out | 1 | integrator reset, high in power-down and for 48 cycles after it |
| data | out | 20, signed | last settled word, 2^18 = full scale |
| valid | out | 1 | high for one cycle with each settled word |

The bitstream input is not called bit, because bit is a keyword in SystemVerilog.

enable passes through two flip-flops, and pd is the inverse of the second, so pd changes only on a rising clock edge. Counted in rising edges from the edge at which pd falls, the wake-up runs as follows.

| Edge | Event |
|---|---|
| 0 | pd falls |
| 48 | rst falls, and the modulator starts from zero |
| 56 | the decimator takes its first sample |
| 120, 184 | two unsettled words, with valid low and data unchanged |
| 248 | the first settled word, with valid high for one cycle |
| 248 + 64 n | every later word |

A user who takes the first word with valid high after a wake-up therefore gets a settled one. data holds its word between valid pulses. Every register except the synchroniser is reset at each clock edge at which pd is high, so data reads 0 and valid is low from the edge after pd rises. A word that completes at the very edge at which pd rises is still presented, and valid is then high for that one cycle with pd already high. In simulation every flop starts unknown. Two clock edges with enable low define pd and rst, and the third defines data and valid.

## Co-simulation in ngspice

The whole-circuit benches run the logic in Icarus inside ngspice, through the XSPICE d_cosim model. Compile it first with `make rtl`, which writes build/rtl/tonebit_dig_cosim.vvp. Then include benches/logic.inc and place its subcircuit.

```
.include logic.inc
xlogic clock enable dout pd rst clk valid vddd 0 tonebit_logic
```

| Port | Function |
|---|---|
| clock | 32 MHz clock from the bench's pulse source |
| enable | enable, 0 to vddd |
| dout | comparator output of the IP, 0 to vdda |
| pd, rst, clk | drives for the IP's pins, each from a kit inverter (sky130_fd_sc_hd__inv_2) |
| valid | valid as an ideal 0 to vddd signal, for measurements only |
| vddd, vss | logic supply, from {vddd}, and ground |

The clock reaches the IP through two kit inverters, and the logic samples that buffered clock, so the logic and the comparator see the same edge. pd and rst leave the logic inverted, so that each passes through a single kit inverter to its pin. Because d_cosim drives 0 on its outputs until the logic has run, this choice also puts the IP in power-down at the operating point, and an unknown pd or rst also maps to power-down. The bridges have 10 ps and 100 ps delays in place of XSPICE's default of 1 ns.

The model line in logic.inc names the compiled logic through $ROOT, which signoff replaces with the project's root:

```
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tonebit_dig_cosim.vvp"] delay=100p
```

Note that ngspice lowers the case of sim_args, so the project's path must be in lower case (signoff links the file into the run folder for this reason). A deck that includes logic.inc therefore runs only under signoff, not by hand. A missing build shows up as "Unable to open input file" and a mismatched port count in the log, which void the run.

Note also that ngspice reduces trtol from 7 to 1 for the whole circuit as soon as an XSPICE device is present, which shortens the time steps. The power, powerdown and wake benches restore it with `.options xtrtol=7`. The sine keeps trtol at 1, which resolves the DAC edges (doc/notes/dac-edge-truncation-error.md), and dc_transfer runs at trtol 2 (doc/notes/dc-transfer-trtol.md).

Note also that Icarus runs once per ngspice process, so a deck that includes logic.inc can hold only one transient analysis.

## Records

The bench wrapper benches/tonebit_dig_cosim.sv writes two text files into ngspice's working directory, which under signoff is the run folder ($SIGNOFF_DIR). Both start with a comment line. A wake-up is counted each time pd falls, and cycle is the rising edge after pd fell, as in the table above.

| File | Columns | Contents |
|---|---|---|
| words.txt | wake cycle word valid | every sinc3 word: the two unsettled ones of each wake-up with valid 0, then the settled ones with valid 1 |
| bits.txt | wake cycle bit | every bit that the logic sampled while pd was low, from cycle 1 |

## Measurements

The tonebit package holds the measurements that the benches' scripts call. Each prints its figures as `name = value` and exits with an error message and a non-zero code when its record is missing, empty or garbled.

| Command | Figures |
|---|---|
| `python3 -m tonebit.spectrum bits.txt [--skip 256] [--points 4096] [--plot spectrum.png]` | sndr_db, signal_dbfs, tone_bin |
| `python3 -m tonebit.words words.txt --level 0.5` or `--levels L1 L2 ...` (one for each wake-up) `[--within 256]` | valid_words, first_valid_cycle, error_pct, worst_level |
| `python3 -m tonebit.settle wave.txt ... --start T [--stop T] [--period T] [--fraction 0.01]` | settle_us, and each signal's time on its own line |

The spectrum uses a periodic Hann window on a coherent tone. Signal power is taken from the tone's bin and one bin on each side, and noise and distortion from every other bin from 1 up to the band edge (bin 32 for 4096 points at 32 MHz and 250 kHz). The window-weighted mean is removed first, so that a DC offset does not leak into bin 1. A full-scale sine reads 0 dBFS.

The word error is the largest distance of a valid word from its input level, in % of full scale. With --within, only the words up to that cycle are judged, and a wake-up with none fails.

The settling time runs from the start time until the signal last enters a band of the given fraction of its final value. The final value is the mean over the last 10% of the span after the start. A signal that is still outside the band at the end of its span fails. --start and --stop can be given once for all files or once for each file in turn, so that one record with two wake-ups is judged as two spans. With --period, each signal is first averaged over whole periods from the start, which removes ripple at the clock rate.

Run the tests with `python3 -m pytest -q tests` (or `make test`). They need numpy, matplotlib and pytest (requirements.txt).

## Check bench

benches/logic_check.sp runs the logic alone at each corner with `signoff sim signoff/tonebit.toml logic_check --corner tt`. It wakes the logic twice and feeds it the pattern 1 1 1 0, which is +0.5 FS. It prints the cycles from pd release to rst release (rst_cycles, 48) and to the first valid pulse (first_valid_cycles, 248) for both wake-ups, and its post script judges the recorded words against 0.5.

## Decimator testbench

The decimator testbench runs tonebit_dig in Icarus beside a reference model and compares the two cycle by cycle. A reset test then starts the logic from power-up. You run both with `make decimator`, or through signoff with the command below, which judges the figures against the specification's rows decimator_bench, decimator_checks and decimator_reset.

```
signoff sim signoff/tonebit.toml decimator --corner tt
```

tests/decimator/run.sh compiles both benches into build/decimator/ and keeps each log there. It prints one line for each stimulus group as the run goes, and both benches together take a few seconds. It needs iverilog and vvp on PATH.

The reference model (tests/decimator/decimator_reference.sv) is built from the wake-up table above, not from the registers of the RTL. It synchronises enable through two stages, counts edges from the one at which pd falls, and keeps every sample since the decimator's first one as +1 or -1. Each settled word is the sum of the last 190 samples weighted by three cascaded 64-sample boxcars (a sum of exactly 2^18), taken in 32-bit integers, so a wrap in the filter's 20 bits shows up as a mismatch. A word made at edge n covers the samples of edges n - 190 to n - 1.

One step after each rising edge, the testbench checks the following:

- pd, rst, valid and data against the model, in every cycle
- every word that the model marks valid, counted as one check
- the first valid word after each wake-up, which must come exactly at edge 248 counted from the fall of the logic's own pd
- the words of the fixed inputs, which must be exactly +2^18 (all ones), -2^18 (all zeros), +2^17 (1 1 1 0) and 0 (1 0)

| Group | Bitstream | enable |
|---|---|---|
| random bits | unbiased, seeds 1, 7, 1234 and 20261, 250 words each | one wake-up each |
| biased bits | densities of ones from 10 to 990 per 1000, 40 words each | one wake-up each |
| long runs | runs of ones and zeros of 150 to 3000 bits, 200 words | one wake-up |
| fixed inputs | all ones, all zeros, 1 1 1 0 and 1 0 | one wake-up each |
| enable dropped mid-word | random | 40 wake-ups, each dropped for 1 to 6 cycles 1 to 62 cycles after a word |
| pd raised around word edges | random | pd rises at edges 47, 48, 55, 56, 247, 248, 249, 311 and 312 |
| enable toggled at random times | 650 ones per 1000 | 300 drops of 1 to 8 cycles, a quarter of them pulses of 3 to 42 ns |
| last wake-up | 300 ones per 1000, 20 words | one wake-up |

The bit and enable sequences come from $urandom with fixed seeds, and enable changes between clock edges. The reset test holds enable low for four cycles from power-up, with every flop unknown and the bitstream unknown while rst is high. It then samples pd, rst, data and valid at every falling edge through two wake-ups and 18 words, and counts each unknown or floating bit.

| Figure | Meaning |
|---|---|
| checks | words that the model marks valid and that were compared with the logic |
| failures | mismatched outputs, counted once for each output and cycle, and missing words of a group |
| reset_unknowns | unknown (X) or floating (Z) output bits after the power-up hold, counted for each bit and sample |

Note that a wrong word counts as many failures as the cycles for which data holds it. The script stops with an error and a non-zero exit code, which voids the run, when iverilog or vvp is missing, when a bench does not compile, when a bench stops before its $finish, or when a figure line is missing. The testbench stops itself with an error after 400000 cycles, so a run that hangs never reaches its figures.

The planted fault sinc3_no_delay (tests/faults/sinc3_no_delay.patch) loads the delay register of the third differentiator on every clock edge instead of once per word. signoff applies it to a copy of the project, and the testbench must then read failures above 0.
