# The OTA common-mode sense read low at ss_cold

The wake bench at ss_cold (schematic, `signoff sim signoff/tonebit.toml wake --corner ss_cold`) never settled: with +0.75 FS applied, the output common mode of integrator1, averaged over 10 to 13 us, sat at 0.866 V while the OTA's sense node cms sat at 0.796 V and vcm at 0.810 V (a probed copy of that run, run by hand). The sense string was not averaging the two outputs.

Each side of the sense string reaches cms through a transmission gate that opens in power-down. The gates were a 1 um nfet_01v8 and a 2 um pfet_01v8 at L = 0.15 um. At mid-rail with a 1.62 V supply at -40 C both devices are barely on: a scratch deck run by hand gave 313 kOhm at 0.8 V and 743 kOhm at 0.9 V, against 83 kOhm of sense resistance on each side. The gate on the higher output then had several times the resistance of the other, and the loop held the weighted tap, not the average, at vcm.

The gates are now lvt devices, nfet_01v8_lvt W = 8 um and pfet_01v8_lvt W = 16 um at L = 0.35 um. The same scratch deck gives 0.23 to 1.4 kOhm from 0.6 to 1.1 V at ss_cold and 0.14 to 0.23 kOhm at ff_hot, and 0.4 pA of off leakage at ff_hot. The wake bench at ss_cold went from no settling to 1.66 us (schematic, with the vcm divider change of vcm-divider-impedance.md).
