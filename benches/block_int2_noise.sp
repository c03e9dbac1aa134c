model block run: noise of integrator2 referred to its input
.include block_corner.inc
.include block_cells.inc
.include block_gcen.inc

* supplies and bias
vdda vdda 0 {vdd}
vpd pd 0 0
vrst rst 0 0
vgc gcen 0 {gcen_level}
xbias pd ib1 ib2 vcm vdda 0 bias

* input and DAC sources, 100 Ohm per side
vin vin 0 0 ac 1
vdac vdac 0 0
vmid mid 0 {vdd/2}
ein1 sp mid vin 0 0.5
ein2 sn mid vin 0 -0.5
edac1 dsp mid fb 0 0.5
edac2 dsn mid fb 0 -0.5
rs1 sp y1p 100
rs2 sn y1n 100
rd1 dsp d2p 100
rd2 dsn d2n 100

* balance servo on the DAC
eservo fb vdac y2n y2p 1e4

xint2 y1p y1n d2p d2n y2p y2n vcm ib2 gcen rst pd vdda 0 integrator2
cw1 y2p 0 20f
cw2 y2n 0 20f

.control
set wr_singlescale
set wr_vecnames
op
let residue = abs(v(y2p)-v(y2n))
echo "residue2_v = $&residue"

* noise over the band
noise v(y2p,y2n) vin lin 500 500 250k
setplot previous
wrdata noise2.txt inoise_spectrum
echo "finished"
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
