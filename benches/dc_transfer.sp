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

* clock, and enable for 10.2 us out of every 11.25 us
vclock clock 0 pulse(0 {vddd} 0 50p 50p 15.575n 31.25n)
venable enable_source 0 pulse(0 {vddd} 100n 100p 100p 10.2u 11.25u)
renable enable_source enable 100

* logic and pin drivers
xlogic clock enable dout pd rst clk valid vddd 0 tonebit_logic
xgcen 0 0 0 vddd vddd gcen sky130_fd_sc_hd__inv_2

* input changed in power-down, 100 Ohm per side
vinp sp 0 pwl(0 {vdd*(1+u1)/2} 10.85u {vdd*(1+u1)/2} 10.86u {vdd*(1+u2)/2} 22.1u {vdd*(1+u2)/2} 22.11u {vdd*(1+u3)/2}
+ 33.35u {vdd*(1+u3)/2} 33.36u {vdd*(1+u4)/2} 44.6u {vdd*(1+u4)/2} 44.61u {vdd*(1+u5)/2})
vinn sn 0 pwl(0 {vdd*(1-u1)/2} 10.85u {vdd*(1-u1)/2} 10.86u {vdd*(1-u2)/2} 22.1u {vdd*(1-u2)/2} 22.11u {vdd*(1-u3)/2}
+ 33.35u {vdd*(1-u3)/2} 33.36u {vdd*(1-u4)/2} 44.6u {vdd*(1-u4)/2} 44.61u {vdd*(1-u5)/2})
rs1 sp inp 100
rs2 sn inn 100

* modulator
xdut inp inn clk pd rst gcen dout vdda 0 tonebit
cdout dout 0 10f

* set timestep breakpoints every 50 ps from 1.5 to 3.3 ns after each clock edge, where the DAC switches
* at every corner. Left to the timestep control alone, the DAC edges land up to 0.1 ns off at random, which adds white noise in band: without
* them single sinc3 words scattered by 1 to 2% FS (doc/notes/dc-transfer-dac-edge-timestep.md).
vstep1 step1 0 pulse(0 1 1.5n 50p 50p 50p 31.25n)
rstep1 step1 0 1k
vstep2 step2 0 pulse(0 1 1.7n 50p 50p 50p 31.25n)
rstep2 step2 0 1k
vstep3 step3 0 pulse(0 1 1.9n 50p 50p 50p 31.25n)
rstep3 step3 0 1k
vstep4 step4 0 pulse(0 1 2.1n 50p 50p 50p 31.25n)
rstep4 step4 0 1k
vstep5 step5 0 pulse(0 1 2.3n 50p 50p 50p 31.25n)
rstep5 step5 0 1k
vstep6 step6 0 pulse(0 1 2.5n 50p 50p 50p 31.25n)
rstep6 step6 0 1k
vstep7 step7 0 pulse(0 1 2.7n 50p 50p 50p 31.25n)
rstep7 step7 0 1k
vstep8 step8 0 pulse(0 1 2.9n 50p 50p 50p 31.25n)
rstep8 step8 0 1k
vstep9 step9 0 pulse(0 1 3.1n 50p 50p 50p 31.25n)
rstep9 step9 0 1k

.options xtrtol=7
.save v(pd)
.tran 0.5n 55.5u 0 1n
.meas tran pd_release when v(pd)={vdd/2} fall=1
.end
