* resonator
.subckt resonator inp inn outp outn vssa

* eleven 82.3 kOhm units per side, 906 kOhm against Rdac1's 20.8 kOhm unit for g = 0.023, which puts the
* noise-transfer zero at fB/sqrt(3) at tt and gives the model's best worst corner
* 0.35 um wide, so that the line's substrate capacitance adds no delay to the path
xra1 inp ra1 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra2 ra1 ra2 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra3 ra2 ra3 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra4 ra3 ra4 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra5 ra4 ra5 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra6 ra5 ra6 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra7 ra6 ra7 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra8 ra7 ra8 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra9 ra8 ra9 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra10 ra9 ra10 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xra11 ra10 outp vssa sky130_fd_pr__res_high_po w=0.35 l=81.8

xrb1 inn rb1 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb2 rb1 rb2 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb3 rb2 rb3 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb4 rb3 rb4 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb5 rb4 rb5 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb6 rb5 rb6 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb7 rb6 rb7 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb8 rb7 rb8 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb9 rb8 rb9 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb10 rb9 rb10 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrb11 rb10 outn vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
.ends resonator
