# Transconductor common-mode loop never reaches unity gain

The stability bench (schematic) breaks the transconductor's common-mode loop between the diode node pg and the load gates, in every parallel gmc instance at once. Its loop gain never reaches 1, so it has no unity-gain crossing and no phase margin, and the bench fails the gmc1_cm_pm_deg and gmc2_cm_pm_deg rows:

| Loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| gmc1 (three instances), peak loop gain | -6.0 dB | -6.9 dB | -5.7 dB |
| gmc2 (two instances), peak loop gain | -9.9 dB | -10.7 dB | -9.5 dB |

The peak is the low-frequency gain, and the magnitude only falls from there.

The low gain is built into the topology. The diode xm11 and the loads xm4 and xm5 are the same device at the same current, so the mirror adds no gain. The loop gain is then about N gm6 / G, where N is the number of instances, gm6 the transconductance of one sense device (3.4 uS at 0.2 uA at tt) and G the common-mode conductance of one summing node (19.2 uS in the first integrator). Because the pair's own gm sets gc = x G, this reduces to about x/2 times the ratio of the sense devices' gm/Id to the pair's, near 0.5 for x = 0.85. Scaling currents or mirror ratios leaves it unchanged.

A loop whose gain stays below 1 at every frequency can't oscillate, and this one keeps at least 5.7 dB of gain margin at every corner. It corrects only about a third of a common-mode error at the summing nodes, however. A phase margin can't be met by sizing. Either the common-mode amplifier gets more gain than its diode load xm11 allows, or the row is restated as a gain margin for a loop that never reaches unity gain.
