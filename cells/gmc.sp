* gmc
.subckt gmc p n vcm ibias en rst vdda vssa

* cross-coupled pair
xm1 n p tail vssa sky130_fd_pr__nfet_01v8_lvt W=1.1 L=5 ad=0.32 as=0.32 pd=2.78 ps=2.78
* the bias reference's unit density, 0.38 uA at gm/Id near 14, so gc follows 1/R
xm2 p n tail vssa sky130_fd_pr__nfet_01v8_lvt W=1.1 L=5 ad=0.32 as=0.32 pd=2.78 ps=2.78

* tail
xm3 tail bn vssa vssa sky130_fd_pr__nfet_01v8 W=2.8 L=2 ad=0.81 as=0.81 pd=6.18 ps=6.18
* 0.7 of a bias unit, twice the pair device current after the mirror's Vds error

* loads
xm4 p pg vdda vdda sky130_fd_pr__pfet_01v8_lvt W=1 L=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long and narrow, so their current noise and gds stay small beside 1/R
xm5 n pg vdda vdda sky130_fd_pr__pfet_01v8_lvt W=1 L=15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode correction, a five-transistor amplifier whose output drives the loads
xm6 sense p ctail vssa sky130_fd_pr__nfet_01v8_lvt W=1.1 L=5 ad=0.32 as=0.32 pd=2.78 ps=2.78
* gates only on p and n, so the sense adds no conductance there
xm7 sense n ctail vssa sky130_fd_pr__nfet_01v8_lvt W=1.1 L=5 ad=0.32 as=0.32 pd=2.78 ps=2.78
xm8 pg vcm ctail vssa sky130_fd_pr__nfet_01v8_lvt W=1.1 L=5 ad=0.32 as=0.32 pd=2.78 ps=2.78
xm9 pg vcm ctail vssa sky130_fd_pr__nfet_01v8_lvt W=1.1 L=5 ad=0.32 as=0.32 pd=2.78 ps=2.78
* two units, as wide as both sense devices together, so the split is even when p and n sit at vcm
xm10 ctail bn vssa vssa sky130_fd_pr__nfet_01v8 W=2.8 L=2 ad=0.81 as=0.81 pd=6.18 ps=6.18
xm11 sense sense vdda vdda sky130_fd_pr__pfet_01v8_lvt W=1 L=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm17 pg sense vdda vdda sky130_fd_pr__pfet_01v8_lvt W=1 L=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the high-impedance output at pg is the loop's dominant pole, set well below the summing nodes' common-mode pole
xm18 vdda pg vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* enable
* The inverter is 0.18 um long, because at 0.15 um its PMOS, off while gcen is high, leaked 0.14 uA per unit
* at ff_hot, also in power-down.
xm12 enb en vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm13 enb en vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm14 bn en ibias vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm15 bn enb vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm16 pg en vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wake
* pg rests near vdda in power-down and would slew about 1 V on the common-mode amplifier's sub-uA tail after
* the bias starts, with the loads off and the tail pulling the summing nodes low. While rst is high, this switch
* joins pg to the diode, so that each load mirrors half of the tail, about what it carries at balance, and pg
* leaves the reset from the diode's voltage.
xm19 pg rst sense vssa sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: the regular device's threshold, with its source near 0.8 V at ss and 125 C, left it nearly off
.ends gmc
