* resonator
.subckt resonator inp inn outp outn vssa

* eight 82.3 kOhm units per side, 658 kOhm against Rdac1's 20.8 kOhm unit for g = 0.032. With T1 = 258 ns this
* puts the noise-transfer zero where g = 0.023 put it at T1 = 187.5 ns, near fB/sqrt(3) at tt
* 0.35 um wide, so that the line's substrate capacitance adds no delay to the path
xra1 inp ra1 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra2 ra1 ra2 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra3 ra2 ra3 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra4 ra3 ra4 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra5 ra4 ra5 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra6 ra5 ra6 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra7 ra6 ra7 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra8 ra7 outp vssa sky130_fd_pr__res_high_po w=0.35 l=81.8

xrb1 inn rb1 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb2 rb1 rb2 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb3 rb2 rb3 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb4 rb3 rb4 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb5 rb4 rb5 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb6 rb5 rb6 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb7 rb6 rb7 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb8 rb7 outn vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
.ends resonator
