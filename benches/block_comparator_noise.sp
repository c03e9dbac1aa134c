model block run: comparator input pair at its evaluation bias
.include block_corner.inc

* supplies
vdda vdda 0 {vdd}
vmid mid 0 {vdd/2}
vin vin 0 0 ac 1

* input pair at the start of evaluation, drains at the precharged supply and the tail on
ep gp mid vin 0 0.5
en gn mid vin 0 -0.5
vsp vdda dp 0
vsn vdda dn 0
.include block_comparator_pair.inc

* drain current difference as a voltage
hp op 0 vsp 1e4
hn on 0 vsn 1e4

.control
set wr_singlescale
set wr_vecnames
op
noise v(op,on) vin lin 100 1e6 1e9
setplot previous
wrdata noise3.txt inoise_spectrum
echo "finished"
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
