* tonebit bias

.subckt bias pd ib1 ib2 vcm vdda vssa

* Invert power-down
Xinvert_n pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, l = 0.18 for leakage like the shifters
Xinvert_p pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off in power-down, l = 0.18 cuts its leakage at ff_hot from 0.14 uA

* Set the reference current
* Four units at 0.6 uA form the reference device and sixteen form the wide device, so K = 4.
* The gmc pairs copy this unit at the same current, so their gm follows 1/R.
Xdiode_0 ngate ngate rbot vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, gm/Id near 14 at 0.6 uA
Xdiode_1 ngate ngate rbot vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, gm/Id near 14 at 0.6 uA
Xdiode_2 ngate ngate rbot vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, gm/Id near 14 at 0.6 uA
Xdiode_3 ngate ngate rbot vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, gm/Id near 14 at 0.6 uA
Xwide_0 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, weak inversion at 0.15 uA
Xwide_1 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, weak inversion at 0.15 uA
Xwide_2 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, weak inversion at 0.15 uA
Xwide_3 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, weak inversion at 0.15 uA
Xwide_4 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, weak inversion at 0.15 uA
Xwide_5 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, weak inversion at 0.15 uA
Xwide_6 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, weak inversion at 0.15 uA
Xwide_7 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, weak inversion at 0.15 uA
Xwide_8 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, weak inversion at 0.15 uA
Xwide_9 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, weak inversion at 0.15 uA
Xwide_10 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, weak inversion at 0.15 uA
Xwide_11 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, weak inversion at 0.15 uA
Xwide_12 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, weak inversion at 0.15 uA
Xwide_13 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, weak inversion at 0.15 uA
Xwide_14 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, weak inversion at 0.15 uA
Xwide_15 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gmc unit, weak inversion at 0.15 uA
* R is 27.68 kOhm at tt and 27 C, and moves by -9% to +10% over the corners.
* Benches that need the absolute current divide by a replica of this resistor.
Xresistor rtop rbot vssa sky130_fd_pr__res_high_po w=1.41 l=119 $ integrator width, length for 0.6 uA per unit at tt
* The footer carries both branches, so its drop stays out of the voltage across R.
Xfooter rbot pdb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2.5 mV at 4.8 uA in the reference

* Mirror the reference
* ib1 feeds 9.6 uA, so that the large mirrors in integrator1 charge their gates quickly on a wake-up
* (doc/notes/wake-bias-mirror-charging.md). ib2 stays at 4.8 uA, because eight diode units in integrator2
* cost its OTA's common-mode loop 3.6 deg of margin at ff_hot.
Xmirror_feed0 ngate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 1.2 uA, long for low mismatch
Xmirror_feed1 ngate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 1.2 uA, long for low mismatch
Xmirror_diode0 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 1.2 uA, long for low mismatch
Xmirror_diode1 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 1.2 uA, long for low mismatch
Xoutput1_0 ib1 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, eight give 9.6 uA
Xoutput1_1 ib1 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, eight give 9.6 uA
Xoutput1_2 ib1 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, eight give 9.6 uA
Xoutput1_3 ib1 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, eight give 9.6 uA
Xoutput1_4 ib1 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, eight give 9.6 uA
Xoutput1_5 ib1 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, eight give 9.6 uA
Xoutput1_6 ib1 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, eight give 9.6 uA
Xoutput1_7 ib1 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, eight give 9.6 uA
Xoutput2_0 ib2 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, four give 4.8 uA
Xoutput2_1 ib2 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, four give 4.8 uA
Xoutput2_2 ib2 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, four give 4.8 uA
Xoutput2_3 ib2 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, four give 4.8 uA

* Hold the reference off in power-down
Xhold_p pgate pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only leakage to overcome
Xhold_n ngate pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only leakage to overcome

* Start the reference
* In the zero-current state pgate sits near vdda and ngate near vssa, so sense_n pulls sense down to ngate
* and the start-up device feeds ngate. Once the reference runs, pgate lies below ngate plus a threshold
* at every corner, sense_p lifts sense to vdda, and no current flows in the start-up path.
Xsense_p sense pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, holds sense at vdda
Xsense_n sense pgate sense_source vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for sub-nA leakage at ff_hot
Xsense_switch sense_source pdb ngate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsense_reset sense pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xstart ngate sense vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a few uA into ngate at ss_cold

* Divide vdda for vcm
* Both ends switch off in power-down, and a long switch then holds vcm at vssa, so that vcm never rests where
* leakage takes it. The whole supply then stands across the top switch, and its off-current runs through the
* upper segments into the hold. At 0.15 um it leaked 1.8 uA at ff_hot, so it is 0.25 um long.
Xdivider_top divider_upper pd vdda vdda sky130_fd_pr__pfet_01v8 w=27 l=0.25 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ on-resistance equal to the bottom switch at 12 uA, so vcm sits within 0.04% of vdda/2
Xdivider_0 divider_upper divider_a vssa sky130_fd_pr__res_high_po w=0.35 l=37.5 $ 37.5 kOhm segment, 12 uA in total, so vcm recovers from the pF of gates on it within 0.5 us
Xdivider_1 divider_a vcm vssa sky130_fd_pr__res_high_po w=0.35 l=37.5 $ 37.5 kOhm segment, 12 uA in total, so vcm recovers from the pF of gates on it within 0.5 us
Xdivider_2 vcm divider_b vssa sky130_fd_pr__res_high_po w=0.35 l=37.5 $ 37.5 kOhm segment, 12 uA in total, so vcm recovers from the pF of gates on it within 0.5 us
Xdivider_3 divider_b divider_lower vssa sky130_fd_pr__res_high_po w=0.35 l=37.5 $ 37.5 kOhm segment, 12 uA in total, so vcm recovers from the pF of gates on it within 0.5 us
Xdivider_bottom divider_lower pdb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on-resistance equal to the top switch at 12 uA, so vcm sits within 0.04% of vdda/2
Xhold_vcm vcm pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tens of kOhm, discharges the gates on vcm within 0.3 us

* Add wire loads
Cwire_pgate pgate vssa 20f $ wire load estimate
Cwire_ngate ngate vssa 10f $ wire load estimate
Cwire_ib1 ib1 vssa 50f $ wire load estimate
Cwire_ib2 ib2 vssa 50f $ wire load estimate
Cwire_vcm vcm vssa 50f $ wire load estimate

.ends bias
