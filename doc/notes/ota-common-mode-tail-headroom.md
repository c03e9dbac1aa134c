# OTA common-mode amplifier starved its own tail when fast and hot at 1.62 V

At ff, 125 C and 1.62 V with res and cap low, int1_gain (schematic, nominal) put the first integrator's output common mode at 0.28 V against vcm 0.81 V, with a DC gain of 7.3 dB with the transconductors on and -6.8 dB off. ss at 125 C and 1.62 V with res and cap low was worse, at 0.13 V. The second integrator followed, because its inputs hang on the first one's outputs.

The operating point showed the cause. Low resistors and heat raise the reference current, so ota1's tail ran at 380 uA, each load must source 190 uA, and the load diode xm9 must carry a quarter of that, about 48 uA, through xm7. xm7 was W = 24 um, L = 8 um, and hot mobility left it needing about 0.78 V of Vgs for that current, against its gate at vcm = 0.81 V. Its tail node ctail fell to 35 mV, xm8 went into triode and passed only 46 uA, the loads sourced less than the tail sinks, and the outputs fell until the input pair's tail node squeezed the tail current to match. The common-mode loop then had no gain left, and the differential gain collapsed with it. ota2 is scaled from ota1 and failed the same way.

The fix widens xm6 and xm7 so that they carry their current at a lower overdrive. A wider pair also raises the common-mode loop's gm and crossover, and W/L = 16 (L = 4 um) left 40 deg of common-mode margin at ff_hot. The sizes taken are ota1 W = 48 um, L = 6 um and ota2 W = 16 um, L = 7 um, with the sense bypass capacitors doubled in area (1 pF per side in ota1, 0.48 pF in ota2), which gives back about 6 deg. A 1.5 pF bypass in ota1 raised the crossover and lost 1.2 deg. ctail is now at least 0.131 V in ota1 and 0.112 V in ota2 at every crossing, and both output common modes sit within 21 mV of vcm (the crossings section of the README).

The margin of the second OTA's common-mode loop is now the tight figure. It is 47.8 deg at ff_hot against 45 deg, and 43.1 to 44.2 deg at three crossings at 1.98 V and -40 C, which are open.
A 0.65 pF bypass in ota2, with L = 7 um or 8 um, gave 42.1 to 44.0 deg at those crossings, so larger bypass capacitors do not close them.
