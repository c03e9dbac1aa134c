* tonebit clock shifter

.subckt clock_shifter clk_in pd_in clk vddd vdda vssa

* Invert power-down on the logic supply
Xpd_n pd_in_b pd_in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xpd_p pd_in_b pd_in vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, long for leakage

* Stop the clock on the logic supply
Xstop_na clock_gated_b clk_in stop_mid vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, fast fall into two gates
Xstop_nb stop_mid pd_in_b vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, long for leakage in power-down
Xstop_pa clock_gated_b clk_in vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise, sets the reset edge
Xstop_pb clock_gated_b pd_in_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the stop only

* Shift to the analog supply
* clk_in drives the pull-down itself, in series with the stop, so that the sampling edge crosses one gate on
* each supply. The output switches the load off once the clock is high, so no path conducts in either state.
Xpull pull clk_in pull_mid vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, five times the load it fights
Xpull_en pull_mid pd_in_b vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, long for leakage in power-down
Xload pull clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, weak against the pull-down

* Drive the sampling clock
* A PMOS gated from clock_gated_b alone stays partly on with vddd 0.36 V below VDDA, so a PMOS gated by pull, at
* VDDA level, sits in series with it.
Xout_pa out_mid pull vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair, sharp sampling edge
Xout_pb clk clock_gated_b out_mid vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair, sharp sampling edge
Xout_n clk clock_gated_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset edge, drives tail, resets and the delay chain

* Wire loads
Cw_pd_in_b pd_in_b vssa 1f $ wire load estimate
Cw_gated_b clock_gated_b vssa 2f $ wire load estimate
Cw_stop_mid stop_mid vssa 0.5f $ wire load estimate
Cw_pull pull vssa 1f $ wire load estimate
Cw_pull_mid pull_mid vssa 0.5f $ wire load estimate
Cw_out_mid out_mid vssa 0.5f $ wire load estimate

.ends clock_shifter
