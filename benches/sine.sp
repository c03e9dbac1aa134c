sine: whole modulator converting a -6 dBFS sine
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/tonebit.sp
.include logic.inc
.param vdd=1.8 vddd=1.8

* 3 cycles in 2048 clock periods, coherent in the analysed window
.param fin={3*32e6/2048}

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
xdut inp inn clk pd rst gcen dout vdda 0 tonebit
cdout dout 0 10f

* set timestep breakpoints every 50 ps from 1.5 to 3.3 ns after each clock edge, where the DAC switches
* at every corner. Left to the timestep control alone, the DAC edges land up to 0.1 ns off at random, which adds white noise in band.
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
.save v(dout) v(pd)
.tran 0.5n 72.3u 0 1n
.meas tran pd_release when v(pd)={vdd/2} fall=1
.end
