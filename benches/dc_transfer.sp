dc_transfer: settled sinc3 words from power-down at five DC inputs
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/tonebit.sp
.include logic.inc
.param vdd=1.8 vddd=1.8

* inputs in turn, as fractions of full scale: both ends and zero first, then the two inner levels
.param u1=0.75 u2=-0.75 u3=0 u4=0.375 u5=-0.375

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock, and enable for 8.1 us out of every 8.45 us, which ends each wake-up seven cycles after the
* first settled word
vclock clock 0 pulse(0 {vddd} 0 50p 50p 15.575n 31.25n)
venable enable_source 0 pulse(0 {vddd} 100n 100p 100p 8.1u 8.45u)
renable enable_source enable 100

* logic and pin drivers
xlogic clock enable dout pd rst clk valid vddd 0 tonebit_logic
xgcen 0 0 0 vddd vddd gcen sky130_fd_sc_hd__inv_2

* input changed in power-down, 100 Ohm per side
vinp sp 0 pwl(0 {vdd*(1+u1)/2} 8.35u {vdd*(1+u1)/2} 8.36u {vdd*(1+u2)/2} 16.8u {vdd*(1+u2)/2} 16.81u {vdd*(1+u3)/2}
+ 25.25u {vdd*(1+u3)/2} 25.26u {vdd*(1+u4)/2} 33.7u {vdd*(1+u4)/2} 33.71u {vdd*(1+u5)/2})
vinn sn 0 pwl(0 {vdd*(1-u1)/2} 8.35u {vdd*(1-u1)/2} 8.36u {vdd*(1-u2)/2} 16.8u {vdd*(1-u2)/2} 16.81u {vdd*(1-u3)/2}
+ 25.25u {vdd*(1-u3)/2} 25.26u {vdd*(1-u4)/2} 33.7u {vdd*(1-u4)/2} 33.71u {vdd*(1-u5)/2})
rs1 sp inp 100
rs2 sn inn 100

* modulator
xdut inp inn clk pd rst gcen dout vdda vddd 0 tonebit
cdout dout 0 10f

* Resolve the DAC edges by truncation-error control at trtol 2, because the sinc3 word averages out the edge
* spread that trtol 2 leaves (doc/notes/dc-transfer-trtol.md)
.options xtrtol=2 klu
.save v(pd) v(y1p_swing) v(y1n_swing)
.meas tran pd_release when v(pd)={vdd/2} fall=1

* first integrator's swing
.include y1_swing.inc

* Convert all five levels at the nominal point. A mismatch sample converts both ends and zero, where its offset
* and gain error read in full, and writes the levels it ran for the post-processing.
.csparam mismatch = {MC_MM_SWITCH}
.csparam u1 = {u1}
.csparam u2 = {u2}
.csparam u3 = {u3}
.csparam u4 = {u4}
.csparam u5 = {u5}
.control
if mismatch > 0.5
  tran 0.5n 25.1u 0 4n
  echo "$&u1 $&u2 $&u3" > levels.txt
else
  tran 0.5n 42u 0 4n
  echo "$&u1 $&u2 $&u3 $&u4 $&u5" > levels.txt
end

* print the analysis time and the process CPU for the CI summary
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"

* Leave here, because batch mode would measure the .meas lines again and fail those with param=
quit
.endc
.end
