sine: whole modulator converting a -6 dBFS sine
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/tonebit.sp
.include logic.inc
.param vdd=1.8 vddd=1.8

* 5 cycles in 2048 clock periods, coherent in the analysed window
.param fin={5*32e6/2048}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock and enable
vclock clock 0 pulse(0 {vddd} 0 50p 50p 15.575n 31.25n)
venable enable_source 0 pwl(0 0 100n {vddd})
renable enable_source enable 100

* logic and pin drivers
xlogic clock enable dout pd rst clk valid vddd 0 tonebit_logic
xgcen 0 0 0 vddd vddd gcen sky130_fd_sc_hd__inv_2

* input, half of full scale differential, 100 Ohm per side
vinp sp 0 sin({vdd/2} {vdd/4} {fin})
vinn sn 0 sin({vdd/2} {-vdd/4} {fin})
rs1 sp inp 100
rs2 sn inn 100

* modulator
xdut inp inn clk pd rst gcen dout vdda vddd 0 tonebit
cdout dout 0 10f

* Resolve every DAC edge by truncation-error control (doc/notes/dac-edge-truncation-error.md)
.options xtrtol=1 klu
.save v(dout) v(pd) v(y1p_swing) v(y1n_swing)
.tran 0.5n 72.5u 0 4n
.meas tran pd_release when v(pd)={vdd/2} fall=1

* first integrator's largest swing per side from vcm, against its 30 dB range in int1_range
* The swing counts only while the loop converts, because in power-down vcm is held at vssa.
by1p y1p_swing 0 v = (v(pd) < {vdd/2} && v(rst) < {vdd/2}) ? v(xdut.y1p,xdut.vcm) : 0
by1n y1n_swing 0 v = (v(pd) < {vdd/2} && v(rst) < {vdd/2}) ? v(xdut.y1n,xdut.vcm) : 0
.meas tran y1p_high max v(y1p_swing)
.meas tran y1p_low min v(y1p_swing)
.meas tran y1n_high max v(y1n_swing)
.meas tran y1n_low min v(y1n_swing)
.meas tran y1_peak_v param='max(max(y1p_high,-y1p_low),max(y1n_high,-y1n_low))'

* Report ngspice's analysis time for the CI summary
.options acct
.end
