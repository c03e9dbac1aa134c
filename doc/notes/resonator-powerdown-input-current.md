# The resonator joined the input pins in power-down

In power-down both integrators are shorted, so y2 ties back through integrator2's shorts, R2 and y1 to the summing node of the other side. Each resonator line, crossed like the first DAC, then became about 1.2 MOhm between the inp and inn sides, and integrator1's input tap load (16 units between the first Rin taps) sat straight between the input taps. With the input at +0.75 FS the powerdown bench at ff_hot read 3.06 uA out of inp and 3.65 uA into inn (integrator1 extracted). The input pins should carry no current in power-down, which is why the DAC drivers turn both devices off.

Each resonator line now opens at its y2 end through a transmission gate, and the tap load through two of the same in series in the middle of its line, because that line stands for both resonator lines. The y2 end swings least, and the middle of the tap load rests at the common mode. A pd inverter of its own drives the NMOS gates in each cell. In conversion both loads see the same switch resistance, so Rin1 and Rdac1 stay in ratio.

| Switch | Size | On-resistance at vcm: tt, ss_cold, ff_hot | Worst within 0.16 V of vcm |
|---|---|---|---|
| NMOS nfet_01v8_lvt with PMOS pfet_01v8_lvt | 8/0.15 um and 24/0.5 um | 0.29, 1.46, 0.20 kOhm | 2.5 kOhm at ss_cold, 0.38% of a line |

At tt a switch adds 0.04% to a 658 kOhm line, so g does not move, and the line keeps its length. The model's block runs at tt give a resonator ratio of 0.03176 against 0.03178 before, and an SNDR of 70.52 dB against 70.40 dB (integrator1 extracted).

The PMOS was first sized like ota1's sense switch (16/0.35 um). In power-down y2p rests at 1.74 to 1.80 V, only 0.2 V below the PMOS gate at ff_hot, and that device leaked 0.05 uA from y2p into the tap. At 24/0.5 um it leaks 4 nA (hand run of the switch alone at ff and 125 C), and a regular-threshold PMOS, which leaks less, reached 340 kOhm at mid-rail at ss_cold.

| Powerdown at ff_hot, integrator1 extracted | inp (uA) | inn (uA) |
|---|---|---|
| lines closed in power-down | 3.06 | 3.65 |
| lines open in power-down | 0.0003 | 0.565 |

The 0.565 uA left on inn was the leakage of the OTA loads, which the next fix split between the two pins (see the note on the OTA loads' leakage).

The tap load is drawn as two lines of eight units joined end to end by metal2 straps inside the row. Its fifteen inner nodes each had a metal3 track in the channel before, and the extraction now writes 1276 capacitors instead of 1493.
