bias start-up after a slow supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/bias.sp
.param vdd=1.8 vddd=1.8

* Ramp both supplies over 100 us
Vsupply vdda 0 PWL(0 0 100u {vdd} 120u {vdd})
Vdigital vddd 0 PWL(0 0 100u {vddd} 120u {vddd})

* Hold power-down low through a kit inverter
Xpd_driver vddd 0 0 vddd vddd pd sky130_fd_sc_hd__inv_2

Xbias pd ib1 ib2 vcm vdda 0 bias

* Integrator bias diodes
Xload1_0 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload1_1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload1_2 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload1_3 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2_0 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2_1 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2_2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2_3 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB gates on vcm
Xvcm_load0 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xvcm_load1 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xvcm_load2 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xvcm_load3 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Replica of the reference resistor
* Keep w and l equal to Xresistor in cells/bias.sp. The replica gives the corner's own R, so iref is the true resistor current.
Xres_replica replica 0 0 sky130_fd_pr__res_high_po w=1.41 l=119
Vreplica replica 0 0.1

.control
tran 100n 110u
let vres = v(xbias.rtop) - v(xbias.rbot)
meas tran vres_end find vres at=110u
meas tran ireplica find i(vreplica) at=110u
meas tran vdd_end find v(vdda) at=110u
let r_ohm = -0.1 / ireplica
let iref = 1e6 * vres_end / r_ohm
let r_kohm = r_ohm / 1000
echo "iref_ua = $&iref"
echo "r_kohm = $&r_kohm"
echo "vdd_v = $&vdd_end"

* print the analysis time and the process CPU for the CI summary
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end
