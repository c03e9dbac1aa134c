* tonebit bias

.subckt bias pd ib1 ib2 vcm vdda vssa

* Invert power-down
Xpdinv_n pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xpdinv_p pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* Reference devices
Xref_0 ngate ngate rbot vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, 0.6 uA in moderate inversion
Xref_1 ngate ngate rbot vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, 0.6 uA in moderate inversion
Xref_2 ngate ngate rbot vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, 0.6 uA in moderate inversion
Xref_3 ngate ngate rbot vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, 0.6 uA in moderate inversion
Xwide_0 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, K = 4 against the reference
Xwide_1 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, K = 4 against the reference
Xwide_2 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, K = 4 against the reference
Xwide_3 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, K = 4 against the reference
Xwide_4 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, K = 4 against the reference
Xwide_5 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, K = 4 against the reference
Xwide_6 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, K = 4 against the reference
Xwide_7 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, K = 4 against the reference
Xwide_8 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, K = 4 against the reference
Xwide_9 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, K = 4 against the reference
Xwide_10 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, K = 4 against the reference
Xwide_11 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, K = 4 against the reference
Xwide_12 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, K = 4 against the reference
Xwide_13 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, K = 4 against the reference
Xwide_14 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, K = 4 against the reference
Xwide_15 pgate ngate rtop vssa sky130_fd_pr__nfet_01v8_lvt w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ unit, K = 4 against the reference
Xres rtop rbot vssa sky130_fd_pr__res_high_po w=1.41 l=119 $ sets 0.6 uA per unit at tt
Xfoot rbot pdb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV at 4.8 uA, common to both branches

* PMOS mirror
Xmir_a0 ngate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xmir_a1 ngate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xmir_b0 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xmir_b1 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xout1_0 ib1 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 4.8 uA
Xout1_1 ib1 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 4.8 uA
Xout1_2 ib1 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 4.8 uA
Xout1_3 ib1 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 4.8 uA
Xout2_0 ib2 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 4.8 uA
Xout2_1 ib2 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 4.8 uA
Xout2_2 ib2 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 4.8 uA
Xout2_3 ib2 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 4.8 uA

* Hold the reference off in power-down
Xoff_p pgate pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch
Xoff_n ngate pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch

* Start-up
Xsense_p sense pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
Xsense_n sense pgate sense_src vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off once up
Xsense_sw sense_src pdb ngate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
Xsense_rst sense pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
Xstart ngate sense vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ start-up

* Switched divider
Xdiv_p div_top pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
Xdiv_a div_top div_m1 vssa sky130_fd_pr__res_high_po w=0.35 l=150 $ div
Xdiv_b div_m1 vcm vssa sky130_fd_pr__res_high_po w=0.35 l=150 $ div
Xdiv_c vcm div_m2 vssa sky130_fd_pr__res_high_po w=0.35 l=150 $ div
Xdiv_d div_m2 div_bot vssa sky130_fd_pr__res_high_po w=0.35 l=150 $ div
Xdiv_n div_bot pdb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* Wire loads
Cw_pgate pgate vssa 20f $ wire load estimate
Cw_ngate ngate vssa 10f $ wire load estimate
Cw_ib1 ib1 vssa 50f $ wire load estimate
Cw_ib2 ib2 vssa 50f $ wire load estimate
Cw_vcm vcm vssa 50f $ wire load estimate

.ends bias
