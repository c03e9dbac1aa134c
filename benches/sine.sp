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

* Resolve every DAC edge by truncation-error control (doc/notes/dac-edge-truncation-error.md). Device bypass skips
* the devices whose voltages have not moved, which cuts the run's CPU by about a quarter with the DAC edges
* unchanged; the false power-down state that it once held (doc/notes/klu-bypass-powerdown.md) cannot reach this
* record, which starts 256 clock periods after the release, once every device has moved.
.options xtrtol=1 klu bypass=1
.save v(dout) v(pd) v(y1p_swing) v(y1n_swing)
.meas tran pd_release when v(pd)={vdd/2} fall=1

* first integrator's swing
.include y1_swing.inc

* Run, then print the analysis time and the process CPU for the CI summary
.control
tran 0.5n 72.5u 0 4n
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"

* Leave here, because batch mode would measure the .meas lines again and fail those with param=
quit
.endc
.end
