wake: bias current and integrator common modes after power-down release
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

* input at +0.75 FS for the first wake-up, from a settled power-down, then at zero after 1 us of power-down
vinp sp 0 pwl(0 {vdd/2+0.375*vdd} 5.3u {vdd/2+0.375*vdd} 5.31u {vdd/2})
vinn sn 0 pwl(0 {vdd/2-0.375*vdd} 5.3u {vdd/2-0.375*vdd} 5.31u {vdd/2})
vhalf half 0 {vdd/2}
rs1 sp inp 100
rs2 sn inn 100

* modulator
xdut inp inn clk pd rst gcen dout vdda vddd 0 tonebit
cdout dout 0 10f

.options xtrtol=7 klu
.save v(pd) v(half) v(xdut.xbias.rtop) v(xdut.xbias.rbot) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)

.control
tran 0.5n 10.4u 0 1n

* release times of both wake-ups
meas tran release_full when v(pd)=v(half) fall=1
meas tran release_zero when v(pd)=v(half) fall=2
echo "$&release_full" > release_full.txt
echo "$&release_zero" > release_zero.txt

* reference current and common modes
let reference = v(xdut.xbias.rtop)-v(xdut.xbias.rbot)
let sum1 = (v(xdut.xint1.sump)+v(xdut.xint1.sumn))/2
let sum2 = (v(xdut.xint2.sump)+v(xdut.xint2.sumn))/2
let out1 = (v(xdut.y1p)+v(xdut.y1n))/2
let out2 = (v(xdut.y2p)+v(xdut.y2n))/2
wrdata wake_out.txt reference out1 out2
wrdata wake_sum.txt sum1 sum2

* print the analysis time and the process CPU for the CI summary
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end
