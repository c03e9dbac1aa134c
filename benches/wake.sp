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
venable enable_source 0 pwl(0 0 200n 0 200.1n {vddd})
renable enable_source enable 100

* logic and pin drivers
xlogic clock enable dout pd rst clk valid vddd 0 tonebit_logic
xgcen 0 0 0 vddd vddd gcen sky130_fd_sc_hd__inv_2

* input, first at zero, then at +0.75 FS
.param level=0
vinp sp 0 {vdd/2+level*0.375*vdd}
vinn sn 0 {vdd/2-level*0.375*vdd}
vhalf half 0 {vdd/2}
rs1 sp inp 100
rs2 sn inn 100

* modulator
xdut inp inn clk pd rst gcen dout vdda 0 tonebit
cdout dout 0 10f

.options xtrtol=7
.save v(pd) v(half) v(xdut.xbias.rtop) v(xdut.xbias.rbot) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)

.control
* wake at zero input
tran 0.5n 6u 0 1n
meas tran release when v(pd)=v(half) fall=1
echo "$&release" > release_zero.txt
let reference = v(xdut.xbias.rtop)-v(xdut.xbias.rbot)
let sum1 = (v(xdut.xint1.sump)+v(xdut.xint1.sumn))/2
let sum2 = (v(xdut.xint2.sump)+v(xdut.xint2.sumn))/2
let out1 = (v(xdut.y1p)+v(xdut.y1n))/2
let out2 = (v(xdut.y2p)+v(xdut.y2n))/2
wrdata wake_zero.txt reference sum1 sum2 out1 out2

* wake at +0.75 FS
alterparam level=1
reset
tran 0.5n 6u 0 1n
meas tran release_full when v(pd)=v(half) fall=1
echo "$&release_full" > release_full.txt
let reference = v(xdut.xbias.rtop)-v(xdut.xbias.rbot)
let sum1 = (v(xdut.xint1.sump)+v(xdut.xint1.sumn))/2
let sum2 = (v(xdut.xint2.sump)+v(xdut.xint2.sumn))/2
let out1 = (v(xdut.y1p)+v(xdut.y1n))/2
let out2 = (v(xdut.y2p)+v(xdut.y2n))/2
wrdata wake_full.txt reference sum1 sum2 out1 out2
.endc
.end
