# The gain benches passed a dead integrator

With the first OTA's common-mode loop collapsed at ff, 125 C and 1.62 V (see the note on the common-mode amplifier's tail headroom), int1_gain still printed a boost of 14.1 dB and a positive net conductance. The boost is the ratio of the gains with the transconductors on and off, and both gains had fallen by the same 35 dB, so their ratio looked healthy.

The gain benches now print no g_net_ns and no boost_db for an integrator that is not working, and say why in an ERROR line, which voids the run. Two conditions mark it. The output common mode at balance rests more than 0.1 V from vcm, or the gain with the transconductors off falls below a floor. The OTAs' loaded gain is at least 30 dB and the resistive split at the summing node costs 6 dB in integrator1 and 11.7 dB in integrator2, so the floors are 18 dB and 12 dB, which allow the OTA to lose half its gain. A working integrator reads 28.1 to 29.5 dB and 18.9 to 20.0 dB over every corner and crossing. The benches also print ota_ctail_v, the Vds of the OTA's common-mode amplifier tail.
