tonebit logic co-simulation check
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include logic.inc
.param vdd=1.8 vddd=1.8

* Supplies
vlogic vddd 0 {vddd}

* Clock at 32 MHz
vclock clock 0 pulse(0 {vddd} 0 50p 50p 15.575n 31.25n)

* Wake twice so that the second wake-up is checked too
venable enable_source 0 pwl(0 0 1.0156u 0 1.0157u {vddd} 11.0156u {vddd} 11.0157u 0 12.0156u 0 12.0157u {vddd})
renable enable_source enable 100

* Bit pattern 1 1 1 0, which is +0.5 FS, changing between clock edges
vbit bit_source 0 pulse({vddd} 0 15.625n 50p 50p 31.2n 125n)
rbit bit_source dout 100

* Logic under test
xlogic clock enable dout pd rst clk valid vddd 0 tonebit_logic

* IP pin loads
cpd pd 0 10f
crst rst 0 10f
cclk clk 0 20f


* pd release to rst release, and to the first valid word, in clock cycles
.meas tran pd_fall when v(pd)={vddd/2} fall=1
.meas tran rst_fall when v(rst)={vddd/2} fall=1
.meas tran valid_rise when v(valid)={vddd/2} rise=1
.meas tran pd_fall2 when v(pd)={vddd/2} fall=1 td=12u
.meas tran rst_fall2 when v(rst)={vddd/2} fall=1 td=12u
.meas tran valid_rise2 when v(valid)={vddd/2} rise=1 td=12u
.meas tran rst_cycles param='(rst_fall - pd_fall)/31.25n'
.meas tran first_valid_cycles param='(valid_rise - pd_fall)/31.25n'
.meas tran rst_cycles2 param='(rst_fall2 - pd_fall2)/31.25n'
.meas tran first_valid_cycles2 param='(valid_rise2 - pd_fall2)/31.25n'


* Run, then print the analysis time and the process CPU for the CI summary
.control
tran 0.2n 22.5u
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"

* Leave here, because batch mode would measure the .meas lines again and fail those with param=
quit
.endc
.end
