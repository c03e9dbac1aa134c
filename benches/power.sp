power: the IP's power while converting, every pin counted
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/tonebit.sp
.include logic.inc
.param vdd=1.8 vddd=1.8

* supplies
* The logic and the pin drivers sit on a source of their own, so that vddd carries only the IP's own pin.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vlogic logic_supply 0 {vddd}

* clock and enable
vclock clock 0 pulse(0 {vddd} 0 50p 50p 15.575n 31.25n)
venable enable_source 0 pwl(0 0 100n {vddd})
renable enable_source enable 100

* logic and pin drivers
xlogic clock enable dout pd rst clk valid logic_supply 0 tonebit_logic
xgcen 0 0 0 logic_supply logic_supply gcen sky130_fd_sc_hd__inv_2

* input at mid-scale, 100 Ohm per side
vinp sp 0 {vdd/2}
vinn sn 0 {vdd/2}
rs1 sp inp 100
rs2 sn inn 100

* modulator
xdut inp inn clk pd rst gcen dout vdda vddd 0 tonebit
cdout dout 0 10f

.options xtrtol=7 klu
.save v(pd) i(vdda) i(vddd) i(vinp) i(vinn)

* 64 clock periods after reset has ended
.meas tran idd avg i(vdda) from=4u to=6u
.meas tran iddd avg i(vddd) from=4u to=6u
.meas tran iinp avg i(vinp) from=4u to=6u
.meas tran iinn avg i(vinn) from=4u to=6u

* power of each pin, and of all of them
.meas tran vdda_mw param='-idd*vdd*1e3'
.meas tran vddd_mw param='-iddd*vddd*1e3'
.meas tran input_mw param='-(iinp+iinn)*vdd/2*1e3'
.meas tran analog_mw param='vdda_mw+vddd_mw+input_mw'

* Run, then print the analysis time and the process CPU for the CI summary
.control
tran 0.5n 6u 0 1n
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"

* Leave here, because batch mode would measure the .meas lines again and fail those with param=
quit
.endc
.end
