bias operating point, power-down current and wake
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/bias.sp
.param vdd=1.8 vddd=1.8

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* Release power-down at 5 us through a kit inverter
Vpd_in pd_in 0 PWL(0 0 5u 0 5.0001u {vddd})
Xpd_driver pd_in 0 0 vddd vddd pd sky130_fd_sc_hd__inv_2

Xbias pd ib1 ib2 vcm vdda 0 bias

* Start vcm discharged, as after a long power-down
.ic v(vcm)=0

* Integrator bias diodes behind current probes
Vprobe1 ib1 load1 0
Vprobe2 ib2 load2 0
Xload1_0 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload1_1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload1_2 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload1_3 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2_0 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2_1 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2_2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2_3 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
tran 2n 25u

* Find the corner's reference resistance
meas tran ireplica find i(vreplica) at=25u
let r_ohm = -0.1 / ireplica
let iref = 1e6 * (v(xbias.rtop) - v(xbias.rbot)) / r_ohm

* Average the power-down and running figures
let idd = -1e6 * i(vdda)
let ib1 = 1e6 * i(vprobe1)
let ib2 = 1e6 * i(vprobe2)
meas tran idd_pd_ua avg idd from=3u to=5u
meas tran idd_ua avg idd from=23u to=25u
meas tran iref_ua avg iref from=23u to=25u
meas tran ib1_ua avg ib1 from=23u to=25u
meas tran ib2_ua avg ib2 from=23u to=25u
meas tran vcm_v avg v(vcm) from=23u to=25u

* Time the wake from the power-down edge
let pd_fraction = v(pd) / v(vdda)
meas tran t_release when pd_fraction=0.5 fall=1
let iref_error = abs(iref - iref_ua) / iref_ua
let vcm_error = abs(v(vcm) - vcm_v) / vcm_v
meas tran iref_drift max iref_error from=20u to=25u
meas tran vcm_drift max vcm_error from=20u to=25u
meas tran t_iref when iref_error=0.01 cross=last
meas tran t_vcm when vcm_error=0.01 cross=last
let settle_us = 1e6 * (t_iref - t_release)
let vcm_settle_us = 1e6 * (t_vcm - t_release)

* Give settling times only for tails that have stopped moving
if iref_drift < 0.001
  echo "settle_us = $&settle_us"
else
  echo "iref still moves by $&iref_drift of its final value after 20 us, no settle_us"
end
if vcm_drift < 0.001
  echo "vcm_settle_us = $&vcm_settle_us"
else
  echo "vcm still moves by $&vcm_drift of its final value after 20 us, no vcm_settle_us"
end

* print the analysis time and the process CPU for the CI summary
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end
