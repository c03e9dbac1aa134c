powerdown: supply and input-pin current in power-down with the clock running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/tonebit.sp
.include logic.inc
.param vdd=1.8 vddd=1.8

* supplies
* The logic and the pin drivers sit on a source of their own at the same voltage, so that vddd carries only the
* IP's own logic-supply pin, which counts in the power-down current with VDDA.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vlogic logic_supply 0 {vddd}

* clock running, enable held low
vclock clock 0 pulse(0 {vddd} 0 50p 50p 15.575n 31.25n)
venable enable 0 0

* logic and pin drivers
xlogic clock enable dout pd rst clk valid logic_supply 0 tonebit_logic
xgcen 0 0 0 logic_supply logic_supply gcen sky130_fd_sc_hd__inv_2

* input at +0.75 FS, where the most current could flow through the resistors
vinp sp 0 {vdd/2+0.375*vdd}
vinn sn 0 {vdd/2-0.375*vdd}
rs1 sp inp 100
rs2 sn inn 100

* modulator
xdut inp inn clk pd rst gcen dout vdda vddd 0 tonebit
cdout dout 0 10f

.options xtrtol=7 klu
.save v(pd) i(vdda) i(vddd) i(vinp) i(vinn)

* 64 clock periods, after the start-up transient
.meas tran idda avg i(vdda) from=1u to=3u
.meas tran iddd avg i(vddd) from=1u to=3u
.meas tran iinp avg i(vinp) from=1u to=3u
.meas tran iinn avg i(vinn) from=1u to=3u

* supply and input-pin currents
.meas tran vdda_ua param='-idda*1e6'
.meas tran vddd_ua param='-iddd*1e6'
.meas tran idd_ua param='-(idda+iddd)*1e6'
.meas tran inp_ua param='abs(iinp)*1e6'
.meas tran inn_ua param='abs(iinn)*1e6'
.meas tran input_ua param='max(abs(iinp), abs(iinn))*1e6'

* Run, then print the analysis time and the process CPU for the CI summary
.control
tran 0.5n 3u 0 1n
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"

* Leave here, because batch mode would measure the .meas lines again and fail those with param=
quit
.endc
.end
