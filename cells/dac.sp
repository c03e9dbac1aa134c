* tonebit feedback DAC

.subckt dac q qb pd d1p d1n d2p d2n vdda vssa

* Invert power-down
Xpdn_n pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xpdn_p pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, long for leakage

* Drive the PMOS gates of the q side
Xgpp_na gpp q gpp_m vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair sets the rise delay
Xgpp_nb gpp_m pdb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair sets the rise delay
Xgpp_pa gpp q vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the PMOS off early
Xgpp_pb gpp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down only

* Drive the NMOS gates of the q side
Xgnp_pa gnp_m q vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair sets the fall delay, long for leakage
Xgnp_pb gnp pd gnp_m vdda sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair sets the fall delay, long for leakage
Xgnp_na gnp q vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the NMOS off early
Xgnp_nb gnp pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down only

* Drive the PMOS gates of the qb side
Xgpn_na gpn qb gpn_m vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair sets the rise delay
Xgpn_nb gpn_m pdb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair sets the rise delay
Xgpn_pa gpn qb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the PMOS off early
Xgpn_pb gpn pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down only

* Drive the NMOS gates of the qb side
Xgnn_pa gnn_m qb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair sets the fall delay, long for leakage
Xgnn_pb gnn pd gnn_m vdda sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair sets the fall delay, long for leakage
Xgnn_na gnn qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the NMOS off early
Xgnn_nb gnn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down only

* Drive the first integrator
* The PMOS use L = 0.18 um. At L = 0.15 um they leak about 2 uA at ff_hot,
* which flows from vdda through the DAC resistors in power-down.
Xd1p_p d1p gpp vdda vdda sky130_fd_pr__pfet_01v8 w=27 l=0.18 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ Ron under 200 Ohm at ss_cold
Xd1p_n d1p gnp vssa vssa sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ Ron under 200 Ohm at ss_cold
Xd1n_p d1n gpn vdda vdda sky130_fd_pr__pfet_01v8 w=27 l=0.18 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ Ron under 200 Ohm at ss_cold
Xd1n_n d1n gnn vssa vssa sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ Ron under 200 Ohm at ss_cold

* Drive the second integrator
Xd2p_p d2p gpp vdda vdda sky130_fd_pr__pfet_01v8 w=13.5 l=0.18 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ Ron under 416 Ohm at ss_cold
Xd2p_n d2p gnp vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ Ron under 416 Ohm at ss_cold, wide to match the edges
Xd2n_p d2n gpn vdda vdda sky130_fd_pr__pfet_01v8 w=13.5 l=0.18 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ Ron under 416 Ohm at ss_cold
Xd2n_n d2n gnn vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ Ron under 416 Ohm at ss_cold, wide to match the edges

* Wire loads
Cw_d1p d1p vssa 5f $ wire load estimate
Cw_d1n d1n vssa 5f $ wire load estimate
Cw_d2p d2p vssa 5f $ wire load estimate
Cw_d2n d2n vssa 5f $ wire load estimate
Cw_gpp gpp vssa 1f $ wire load estimate
Cw_gnp gnp vssa 1f $ wire load estimate
Cw_gpn gpn vssa 1f $ wire load estimate
Cw_gnn gnn vssa 1f $ wire load estimate

.ends dac
