wake_vcm: wake-up with vcm pulled to either rail until power-down release
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/tonebit.sp
.include logic.inc
.param vdd=1.8 vddd=1.8

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock and enable
vclock clock 0 pulse(0 {vddd} 0 50p 50p 15.575n 31.25n)
venable enable_source 0 pwl(0 0 200n 0 200.1n {vddd} 4.8u {vddd} 4.8001u 0 5.8u 0 5.8001u {vddd})
renable enable_source enable 100

* logic and pin drivers
xlogic clock enable dout pd rst clk valid vddd 0 tonebit_logic
xgcen 0 0 0 vddd vddd gcen sky130_fd_sc_hd__inv_2

* input at zero for the first wake-up, then at +0.75 FS, changed in power-down
vinp sp 0 pwl(0 {vdd/2} 5.3u {vdd/2} 5.31u {vdd/2+0.375*vdd})
vinn sn 0 pwl(0 {vdd/2} 5.3u {vdd/2} 5.31u {vdd/2-0.375*vdd})
vhalf half 0 {vdd/2}
rs1 sp inp 100
rs2 sn inn 100

* modulator
xdut inp inn clk pd rst gcen dout vdda vddd 0 tonebit
cdout dout 0 10f

* vcm pulled to vssa in the first power-down, to vdda in the second
* Each pull reaches the IP's vcm by its flat node name and lets go on the IP's own shifted pd, so that it is
* released at the same edge as every block inside.
vpull_low pull_low 0 pwl(0 {vdd} 4.8u {vdd} 4.8001u 0)
vpull_high pull_high_b 0 pwl(0 {vdd} 4.9u {vdd} 4.9001u 0)
xpull_low1 xdut.vcm pull_low pull_low_mid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull_low2 pull_low_mid xdut.pd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull_high1 xdut.vcm pull_high_b pull_high_mid vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpull_high2 pull_high_mid xdut.xbias.pdb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.options xtrtol=7 klu
.save v(pd) v(half) v(xdut.vcm) v(xdut.xbias.rtop) v(xdut.xbias.rbot) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)

.control
tran 0.5n 10.4u 0 1n

* release times of both wake-ups
meas tran release_low when v(pd)=v(half) fall=1
meas tran release_high when v(pd)=v(half) fall=2
echo "$&release_low" > release_low.txt
echo "$&release_high" > release_high.txt

* vcm at each release
meas tran vcm_low find v(xdut.vcm) at=$&release_low
meas tran vcm_high find v(xdut.vcm) at=$&release_high
echo "vcm_at_release_low_v = $&vcm_low"
echo "vcm_at_release_high_v = $&vcm_high"

* reference current and common modes
let reference = v(xdut.xbias.rtop)-v(xdut.xbias.rbot)
let sum1 = (v(xdut.xint1.sump)+v(xdut.xint1.sumn))/2
let sum2 = (v(xdut.xint2.sump)+v(xdut.xint2.sumn))/2
let out1 = (v(xdut.y1p)+v(xdut.y1n))/2
let out2 = (v(xdut.y2p)+v(xdut.y2n))/2
wrdata wake_out.txt reference out1 out2
wrdata wake_sum.txt sum1 sum2
let vcm = v(xdut.vcm)
wrdata wake_vcm.txt vcm

* print the analysis time and the process CPU for the CI summary
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end
