dc_transfer: settled sinc3 words from power-down at five DC inputs
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/tonebit.sp
.include logic.inc
.param vdd=1.8 vddd=1.8

* inputs in turn, as fractions of full scale
.param u1=0.75 u2=-0.75 u3=0.375 u4=-0.375 u5=0

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock, and enable for 8.1 us out of every 9.15 us, which ends each wake-up seven cycles after the
* first settled word
vclock clock 0 pulse(0 {vddd} 0 50p 50p 15.575n 31.25n)
venable enable_source 0 pulse(0 {vddd} 100n 100p 100p 8.1u 9.15u)
renable enable_source enable 100

* logic and pin drivers
xlogic clock enable dout pd rst clk valid vddd 0 tonebit_logic
xgcen 0 0 0 vddd vddd gcen sky130_fd_sc_hd__inv_2

* input changed in power-down, 100 Ohm per side
vinp sp 0 pwl(0 {vdd*(1+u1)/2} 8.75u {vdd*(1+u1)/2} 8.76u {vdd*(1+u2)/2} 17.9u {vdd*(1+u2)/2} 17.91u {vdd*(1+u3)/2}
+ 27.05u {vdd*(1+u3)/2} 27.06u {vdd*(1+u4)/2} 36.2u {vdd*(1+u4)/2} 36.21u {vdd*(1+u5)/2})
vinn sn 0 pwl(0 {vdd*(1-u1)/2} 8.75u {vdd*(1-u1)/2} 8.76u {vdd*(1-u2)/2} 17.9u {vdd*(1-u2)/2} 17.91u {vdd*(1-u3)/2}
+ 27.05u {vdd*(1-u3)/2} 27.06u {vdd*(1-u4)/2} 36.2u {vdd*(1-u4)/2} 36.21u {vdd*(1-u5)/2})
rs1 sp inp 100
rs2 sn inn 100

* modulator
xdut inp inn clk pd rst gcen dout vdda vddd 0 tonebit
cdout dout 0 10f

* Resolve the DAC edges by truncation-error control at trtol 2, because the sinc3 word averages out the edge
* spread that trtol 2 leaves (doc/notes/dc-transfer-trtol.md)
.options xtrtol=2 klu
.save v(pd) v(y1p_swing) v(y1n_swing)
.tran 0.5n 44.8u 0 4n
.meas tran pd_release when v(pd)={vdd/2} fall=1

* first integrator's swing
.include y1_swing.inc

* Report ngspice's analysis time for the CI summary
.options acct
.end
