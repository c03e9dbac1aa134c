powerdown: supply and input current in power-down with the clock running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/tonebit.sp
.include logic.inc
.param vdd=1.8 vddd=1.8

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock running, enable held low
vclock clock 0 pulse(0 {vddd} 0 50p 50p 15.575n 31.25n)
venable enable 0 0

* logic and pin drivers
xlogic clock enable dout pd rst clk valid vddd 0 tonebit_logic
xgcen 0 0 0 vddd vddd gcen sky130_fd_sc_hd__inv_2

* input at +0.75 FS, where the most current could flow through the resistors
vinp sp 0 {vdd/2+0.375*vdd}
vinn sn 0 {vdd/2-0.375*vdd}
rs1 sp inp 100
rs2 sn inn 100

* modulator
xdut inp inn clk pd rst gcen dout vdda vddd 0 tonebit
cdout dout 0 10f

.options xtrtol=7 klu
.save v(pd) i(vdda) i(vinp) i(vinn)
.tran 0.5n 3u 0 1n

* 64 clock periods, after the start-up transient
.meas tran idd avg i(vdda) from=1u to=3u
.meas tran iinp avg i(vinp) from=1u to=3u
.meas tran iinn avg i(vinn) from=1u to=3u
.meas tran idd_ua param='-idd*1e6'
.meas tran input_ua param='max(abs(iinp), abs(iinn))*1e6'

* Report ngspice's analysis time for the CI summary
.options acct
.end
