* tonebit level shifter

.subckt level_shifter in out vddd vdda vssa

* Invert the input on the logic supply
* The input inverter, pull-downs and buffers are 0.18 um long, because an off device at 0.15 um leaks at ff and
* 125 C, and the power-down current counts both supplies. This cut the leakage per shifter from 0.39 to 0.03 uA
* on VDDA and from 0.21 to 0.012 uA on vddd.
Xinput_n in_b in vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.18 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives one pull-down gate
Xinput_p in_b in vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near equal edges

* Shift to the analog supply
* The pull-downs see only the logic swing on their gates, so they must overcome the cross-coupled loads with
* vddd 0.36 V below vdda at ss and -40 C. No path conducts once a side has flipped.
Xpull_a side_a in vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five times the load it fights
Xpull_b side_b in_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five times the load it fights
Xload_a side_a side_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, weak against the pull-down
Xload_b side_b side_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, weak against the pull-down

* Buffer on the analog supply
* side_b falls fast and rises slowly, so the first inverter trips low on it to even out the two edges.
Xbuffer1_n out_b side_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold
Xbuffer1_p out_b side_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold
Xbuffer2_n out out_b vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=2.88 ps=2.88 $ as the kit's inv_2
Xbuffer2_p out out_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the kit's inv_2

* Add wire loads
Cwire_side_a side_a vssa 2f $ wire load estimate
Cwire_side_b side_b vssa 2f $ wire load estimate
Cwire_out out vssa 10f $ wire load estimate

.ends level_shifter
