# Transconductor common-mode loop never reached unity gain

The first transconductor fed its load gates from a diode (xm11) that carried the current of its vcm-side sense device. The stability bench (schematic) broke the loop at the load gates and found that its gain never reached 1. The peak was -6.0 dB for the three gmc1 units and -9.9 dB for the two gmc2 units at tt, so the loop had no phase margin to judge, and it corrected only about a third of a common-mode error at the summing nodes.

The cause is the topology. The diode and the loads are the same device at the same current, so the mirror adds no gain, and the loop gain is about N gm6 / G. Because the pair's own gm sets gc = x G, this is near x/2 times the ratio of the sense devices' gm/Id to the pair's, whatever the currents or mirror ratios.

The common-mode amplifier is now a five-transistor stage. The sense devices on p and n feed a PMOS diode (xm11) that mirrors into the vcm side (xm17), and the high-impedance node pg drives the loads. A 0.5 pF PMOS gate capacitor (xm18) on pg makes it the dominant pole, well below the summing nodes' common-mode pole. The stability bench then gives 65.8, 65.4 and 67.2 deg for gmc1 and 77.4, 76.0 and 77.6 deg for gmc2 at tt, ss_cold and ff_hot (schematic).
