# OTA common-mode loop rings near 30 MHz

The stability bench (schematic) finds too little phase margin in the common-mode loop of the OTA, against the specification's 45 deg:

| Loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| first OTA, int1_cm_pm_deg | 9.8 deg at 28.4 MHz | 18.3 deg at 23.7 MHz | 14.3 deg at 30.3 MHz |
| second OTA, int2_cm_pm_deg | 7.5 deg at 29.7 MHz | 15.4 deg at 25.1 MHz | 10.3 deg at 32.6 MHz |

A transient run by hand at tt confirms it. A 1 uA, 20 ns common-mode current pulse into the first summing nodes makes the output common mode ring at 29.6 MHz, and each cycle keeps about 0.72 of the last. The ringing sits close to the 32 MHz clock, where the DAC edges can excite it.

The loop has 30 to 42 dB of DC gain, and its unity-gain frequency falls between two non-dominant poles. One is the load gate node pg, where 1/gm of xm9 drives the gates of xm4 and xm5 (about 190 um2). The other is the sense node cms, where about 42 kOhm of sense resistance drives the gate of xm6 and the resistors' own capacitance. The shared vcm node (150 kOhm from the bias divider) couples the common-mode amplifiers of all four subcircuits as well. At tt and ff_hot the loop gain encircles -1 counterclockwise twice, which means that the circuit with this loop broken has an unstable pair of poles near 4 MHz that the closed loop holds. With vcm held by a large capacitor, the encirclements disappear.

The cells are unchanged so far. The proposed fix has two parts. A 250 fF MIM capacitor is placed from each output to cms (`xc1 outp cms sky130_fd_pr__cap_mim_m3_1 w=11 l=11`, and `xc2` from outn), so that the sense pole is bypassed. The gain of the common-mode amplifier is halved by drawing xm6 and xm7 at L = 4 instead of 1. Scratch copies of the stability bench with these edits give the following margins (schematic):

| Change to each OTA | int1_cm tt / ss_cold / ff_hot | int2_cm tt / ss_cold / ff_hot | int1 unity gain, tt |
|---|---|---|---|
| none | 9.8 / 18.3 / 14.3 deg | 7.5 / 15.4 / 10.3 deg | 268 MHz |
| bypass capacitors only | 41.0 / 49.0 / 39.7 deg | 37.3 / 46.7 / 34.8 deg | 156 MHz |
| bypass capacitors, xm6 and xm7 at L = 4 | 64.3 / 78.3 / 67.1 deg | 56.0 / 73.3 / 57.1 deg | 156 MHz |

The runs with bypass capacitors only used ideal 250 fF capacitors. The differential loops keep 92 to 93 deg in every case, while their unity-gain frequency falls from 237 to 353 MHz to 133 to 188 MHz. Note that the longer pair lowers the common-mode tail node ctail from 0.133 V to 0.063 V at ss_cold, where xm8 then runs in triode, and lowers the balanced output common mode by 10 to 20 mV. Re-size xm8 for headroom and repeat int1_gain, int2_gain and wake before this edit lands. A 2 pF capacitor from vcm to vssa adds another 10 to 15 deg, but it slows the vcm divider to about 0.3 us.
