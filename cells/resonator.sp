* resonator
.subckt resonator inp inn outp outn pd vdda vssa

* eight 82.3 kOhm units per side, 658 kOhm against Rdac1's 20.8 kOhm unit for g = 0.032. With T1 = 258 ns this
* puts the noise-transfer zero where g = 0.023 put it at T1 = 187.5 ns, near fB/sqrt(3) at tt
* 0.35 um wide for little substrate capacitance. The line still lags at 16 MHz, and the model's filter run
* prints that lag as resonator_path_lag_deg
xra1 line_a ra1 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra2 ra1 ra2 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra3 ra2 ra3 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra4 ra3 ra4 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra5 ra4 ra5 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra6 ra5 ra6 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra7 ra6 ra7 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra8 ra7 outp vssa sky130_fd_pr__res_high_po w=0.35 l=81.8

xrb1 line_b rb1 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb2 rb1 rb2 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb3 rb2 rb3 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb4 rb3 rb4 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb5 rb4 rb5 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb6 rb5 rb6 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb7 rb6 rb7 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb8 rb7 outn vssa sky130_fd_pr__res_high_po w=0.35 l=81.8

* open the lines in power-down
* With both integrators shorted, each crossed line joins the inp and inn sides through R2 and y1, and the lines
* and the tap load drew about 3 uA through the input pins at ff_hot. The switches sit at the y2 end, which swings
* least. Their on-resistance is 1.5 kOhm at vcm and at most 2.5 kOhm (0.38% of a line) at ss_cold, 0.3 kOhm at tt,
* and integrator1's tap load carries two of the same in series.
xsa_n inp pdb line_a vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as ota1's sense switch
xsa_p inp pd line_a vdda sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 0.5 um long, because at 0.35 um it leaked 0.05 uA from y2 in power-down at ff_hot
xsb_n inn pdb line_b vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as ota1's sense switch
xsb_p inn pd line_b vdda sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 0.5 um long, because at 0.35 um it leaked 0.05 uA from y2 in power-down at ff_hot

* invert power-down
xinvert_n pdb pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, long for no leakage
xinvert_p pdb pd vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, long for no leakage
.ends resonator
