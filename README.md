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

You need these tools on the machine: ngspice 45, Icarus Verilog, Python 3.11 with pip, GNU make, the sky130A PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. The README's two commands install the Python packages they need. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure left is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make run` | converts a -6 dBFS sine at typical and writes its spectrum to build/run/spectrum.png |
| `make test` | runs what CI runs: the pytest tests of the measurement code, then `signoff run` on every configuration in signoff/ |

## Blocks

Each block is a hand-written SPICE subcircuit in cells/, with the reason for each size beside the device. Schematics carry junction areas and estimated wire loads (capacitors marked "wire load estimate").

| Block | File | Ports | Contents |
|---|---|---|---|
| tonebit | cells/tonebit.sp | inp inn clk pd rst gcen dout vdda vssa | the modulator |
| integrator1 | cells/integrator1.sp | inp inn dacp dacn outp outn vcm ibias gcen rst pd vdda vssa | Rin1 = Rdac1 = 104 kOhm, C1 = 1.8 pF, reset switches, ota1, three gmc units |
| integrator2 | cells/integrator2.sp | as integrator1 | R2 = 125 kOhm, Rdac2 = 354 kOhm (c = 0.35), C2 = 1 pF, narrow resistors, reset switches, ota2, one gmc unit |
| ota1, ota2 | cells/ota1.sp, cells/ota2.sp | inp inn outp outn vcm ibias pd vdda vssa | lvt NMOS pair, lvt PMOS current-source loads, res_high_po common-mode sense with bypass capacitors and power-down switches, 300 uA (ota1) and 100 uA (ota2) tails |
| gmc | cells/gmc.sp | p n vcm ibias en vdda vssa | cross-coupled lvt pair at the reference density, tail, long PMOS loads, five-transistor common-mode loop |
| comparator | cells/comparator.sp | inp inn clk pd q qb vdda vssa | clock gated by pd, StrongARM, NAND SR latch, master-slave retiming flip-flop on a 2 ns delayed clock, qb taken from q |
| dac | cells/dac.sp | q qb pd d1p d1n d2p d2n vdda vssa | inverter drivers with separately driven gates, high impedance in pd |
| bias | cells/bias.sp | pd ib1 ib2 vcm vdda vssa | beta multiplier with res_high_po, start-up, power-down, 4.8 uA outputs, switched vcm divider |
| tonebit_dig | rtl/tonebit_dig.sv | clk enable bitstream pd rst data[19:0] valid | pd synchroniser, 48-cycle reset count, sinc3 by 64 (see doc/logic.md) |

gcen enables every transconductor and is a test mode: with gcen low the integrators run uncompensated. In power-down the bias, OTAs and transconductors carry no current, the comparator's clock is gated at its first gate, both devices of every DAC driver are off, and the integrating capacitors are shorted, so every node joined by resistors rests at the input common mode.

## Results

The table gives each locked row of the specification at each corner, from the schematic. "CI" marks a figure from the CI run of this version (`bash .ci/run` on a fresh clone with ../shared beside it), which was stopped during the sine bench because the session ran out of time, so the remaining figures come from `signoff sim signoff/tonebit.toml BENCH --corner C` on the same circuit ("hand"). A range is over the mismatch samples, with their count in parentheses. Rows that are not met are listed with their reason in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| sndr, model SNDR at -6 dBFS | at least 62 dB | | | | the model is not built yet |
| gain_boost, int1_gain.boost_db | at least 10 dB | 14.0 to 17.2 (10) | 12.0 to 15.4 (10) | 14.5 to 17.1 (10) | CI |
| net_conductance, int1_gain.g_net_ns | at least 0 nS | 43.8 to 67.4 (10) | 38.9 to 67.5 (10) | 52.5 to 73.3 (10) | CI |
| int2_net_conductance, int2_gain.g_net_ns | at least 0 nS | 115.8 to 134.5 (10) | 66.2 to 85.0 (10) | 132.0 to 148.8 (10) | CI |
| dc_transfer, worst error of the first settled word | at most 2% FS | 1.20 | 0.29 | 3.26 (missed) | CI |
| dc_transfer_mismatch | at most 2% FS | 0.52 to 1.46 (5) | | | CI |
| model_agreement | at most 1.5% FS | | | | the model is not built yet |
| function_typical, sine.sndr_db | at least 62 dB | 66.2 | | | hand |
| function, sine.sndr_db | at least 62 dB | 66.2 | 64.3 | 66.2 | hand |
| power, analog VDDA power while converting | at most 1.7 mW | 0.95 | | | hand |
| powerdown, VDDA current in power-down | at most 5 uA | 0.096 | 0.012 | 1.78 | CI |
| wake, settling after pd release | at most 2 us | 1.61 | 5.9 (missed) | 5.8 (missed) | hand |
| int1_phase_margin | at least 60 deg | 87.4 | 87.7 | 87.3 | CI |
| int1_cm_phase_margin | at least 45 deg | 70.5 | 96.3 | 70.6 | CI |
| gmc1_cm_phase_margin | at least 45 deg | 65.6 | 65.0 | 67.1 | CI |
| int2_phase_margin | at least 60 deg | 91.1 | 91.5 | 91.0 | CI |
| int2_cm_phase_margin | at least 45 deg | 58.0 | 77.0 | 57.9 | CI |
| gmc2_cm_phase_margin | at least 45 deg | 79.7 | 79.0 | 79.7 | CI |
| startup, reference current after a 100 us ramp | at least 1 uA | 2.40 | 1.69 | 3.43 | CI |
| decimator rows (bench, checks, reset, route, slack) | | | | | not built yet |

The input-source current in power-down is 0.047 uA at tt and 0.38 uA at ff_hot with +0.75 FS applied (powerdown, CI). The offset of integrator1 referred to its input is within -5.5 to +5.3 mV differential over 10 samples at each corner, and the gmc tail keeps at least 0.18 V at ss_cold (int1_gain, CI). The stretch rows are not met: wake at tt takes 1.61 us against 1 us, and the model's SNDR does not exist yet.

Other figures, each from one hand run of its bench on the schematic at tt: ota1 takes 300 uA and ota2 100 uA of tail current, the bias reference is 2.40 uA (bias bench), the comparator decides 1 mV in 0.58 ns and retimes its output 1.94 ns after the clock (comparator bench), and the DAC's on-resistance is at most 143 Ohm on the first outputs (dac bench).

## Simulation cost

Each figure below is the wall time of one run of the bench in the CI run, while signoff kept all 8 cores busy, so a run alone is faster. The whole modulator costs about 0.4 s per clock period at typical (sine, 2314 periods in 914 s of ngspice analysis time, hand run with three runs sharing the machine).

| Bench | Run | Wall time (s) |
|---|---|---|
| int1_gain | tt, one mismatch sample | 161 |
| int1_gain | ss_cold, one mismatch sample | 237 |
| int2_gain | tt, one mismatch sample | 624 |
| int2_gain | ss_cold, one mismatch sample | 554 |
| dc_transfer | tt | 1775 |
| dc_transfer | ss_cold | 1797 |
| dc_transfer | ff_hot | 1687 |

The CI run as a whole took longer than the 30 minutes aimed at: the gain benches' fine DC sweeps and the five mismatch samples of dc_transfer dominate, and the sine bench at three corners was still running after 75 minutes.

## Verification

The benches are plain ngspice decks in benches/, run by `signoff` at the corners of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, low). Rows with samples run fixed-seed mismatch at typical. The whole-circuit benches run the SystemVerilog logic inside ngspice through d_cosim with Icarus, and reach the IP's pd, rst and clk pins through kit inverters. Inputs go through 100 Ohm per side, with the common mode taken from {vdd}.

| Bench | What it measures |
|---|---|
| sine | whole modulator, -6 dBFS coherent sine at 46.9 kHz, 2048 cycles after 256, Hann window, SNDR from the bitstream |
| dc_transfer | whole modulator from power-down at +0.75, -0.75, +0.375, -0.375 and 0 FS, the error of every valid sinc3 word within 256 cycles of pd release |
| power, powerdown | VDDA power while converting, and VDDA and input-source current in power-down with the clock running |
| wake | reference current and the summing and output common modes of both integrators to 1% after pd release, at 0 and +0.75 FS |
| int1_gain, int2_gain | balance point by a DC sweep, DC gain with the measured integrator's gmc on and off (the other held on), net output conductance from the Norton current of the feedback path, offset and gmc tail Vds |
| stability | Tian-probe loop gain of each integrator's differential loop and of each OTA's and transconductor's common-mode loop, on a probed copy of the netlist |
| startup | bias alone after a 100 us supply ramp |
| comparator, dac, bias, logic_check | block benches that no locked row judges |

A bench prints its figures as `name = value`, and the measurement code in tonebit/ (spectrum, word error, settling time, loop gain) turns records into figures. That code has pytest tests in tests/. The planted faults in tests/faults/ are patches that signoff applies to a copy: the bias start-up device removed (startup fails at ss_cold), and the second transconductor sized like the first (int2_gain finds a latched integrator).

The sine bench sets timestep breakpoints every 50 ps in the window where the DAC switches. Without them the DAC edges land up to 0.1 ns off at random and the simulated SNDR falls by more than 20 dB, which is an artefact of the simulator, not of the circuit.

Note that ngspice's devices are silent in transient, so no transistor figure here contains thermal noise. The noise estimate from .noise comes with the model, which is not built yet.

## Open items

signoff/pending lists every row, block and fault of the specification that is not met or not built, each with its reason. CI prints it in every run.

## Design notes

doc/design_review.rst keeps the cases found by reviewing the plan, with their fixes and the runs that cover them. doc/notes/ keeps a short note on each design failure met, with its cause and fix. doc/logic.md describes the logic, its co-simulation and the measurement commands.
