model block run: both integrators, DC and AC
.include block_corner.inc
.include block_cells.inc
.include block_gcen.inc
.include block_ac.inc

* supplies and bias
vdda vdda 0 {vdd}
vpd pd 0 0
vrst rst 0 0
vgc gcen 0 {gcen_level}
xbias pd ib1 ib2 vcm vdda 0 bias

* input and DAC sources, 100 Ohm per side
vin vin 0 0
vdac1 vdac1 0 0
vdac2 vdac2 0 0
vres vres 0 0
vmid mid 0 {vdd/2}
ein1 sp mid infb 0 0.5
ein2 sn mid infb 0 -0.5
edac1 d1sp mid vdac1 0 0.5
edac2 d1sn mid vdac1 0 -0.5
edac3 d2sp mid fb 0 0.5
edac4 d2sn mid fb 0 -0.5
rs1 sp inp 100
rs2 sn inn 100
rd1 d1sp d1p 100
rd2 d1sn d1n 100
rd3 d2sp d2p 100
rd4 d2sn d2n 100

* balance servos
* The first servo finds the input that balances integrator1 and is then opened with that input held, so that
* OTA1's output resistance stays in series with R2 at DC. The second stays closed through the second DAC, and
* every transfer into y2 is divided by the loop's sensitivity v(fb)/vdac2.
eservo1 infb vin y1n y1p 1e4
eservo2 fb vdac2 y2n y2p 1e4

* both integrators with the top level's wire loads
xint1 inp inn d1p d1n t1p t1n y1p y1n vcm ib1 gcen rst pd vdda 0 integrator1
xint2 y1p y1n d2p d2n y2p y2n vcm ib2 gcen rst pd vdda 0 integrator2

* The resonator into the taps is driven from a test source, crossed as in the modulator, and a second one loads
* y2. Driven from y2 itself, it would close a DC path from y2 around integrator1 once the first servo opens.
eres1 rsp mid vres 0 0.5
eres2 rsn mid vres 0 -0.5
xres rsn rsp t1p t1n pd vdda 0 resonator
xload y2n y2p mid mid pd vdda 0 resonator
cw1 y1p 0 20f
cw2 y1n 0 20f
cw3 y2p 0 20f
cw4 y2n 0 20f

.control
set wr_singlescale
set wr_vecnames

* balance point
op
let input = v(infb)
set input = $&input
let balance2 = v(fb)
set balance2 = $&balance2
let residue1 = abs(v(y1p)-v(y1n))
let residue2 = abs(v(y2p)-v(y2n))
let cm1 = (v(y1p)+v(y1n))/2 - v(vcm)
let cm2 = (v(y2p)+v(y2n))/2 - v(vcm)
echo "input_balance_v = $input"
echo "dac2_balance_v = $balance2"
echo "residue1_v = $&residue1"
echo "residue2_v = $&residue2"
echo "cm1_shift_v = $&cm1"
echo "cm2_shift_v = $&cm2"

* open the first servo at its balance
alter vin dc = $input
alter eservo1 gain = 0

* DC transfer of each path
tf v(fb) vdac2
let t = transfer_function
set loop = $&t
echo "dc_loop2 = $loop"
tf v(y1p,y1n) vin
let t = transfer_function
echo "dc_in1 = $&t"
tf v(y1p,y1n) vdac1
let t = transfer_function
echo "dc_dac1 = $&t"
tf v(y1p,y1n) vres
let t = transfer_function
echo "dc_res1 = $&t"
tf v(y2p,y2n) vdac2
let t = transfer_function/($loop)
echo "dc_dac2 = $&t"
tf v(y2p,y2n) vin
let t = transfer_function/($loop)
echo "dc_in2 = $&t"

* AC set of the include
echo "ac_full = $&ac_full"
if ac_full

  * AC from each source
  alter vin ac = 1
  ac dec 20 1 1g
  wrdata ac_in.txt v(y1p,y1n) v(y2p,y2n) v(fb)
  alter vin ac = 0
  alter vdac1 ac = 1
  ac dec 20 1 1g
  wrdata ac_dac1.txt v(y1p,y1n) v(y2p,y2n) v(fb)
  alter vdac1 ac = 0
  alter vdac2 ac = 1
  ac dec 20 1 1g
  wrdata ac_dac2.txt v(y1p,y1n) v(y2p,y2n) v(fb)
  alter vdac2 ac = 0
  alter vres ac = 1
  ac dec 20 1 1g
  wrdata ac_res.txt v(y1p,y1n)
  alter vres ac = 0

  * noise of integrator1 referred to the input, over the band
  noise v(y1p,y1n) vin lin 500 500 250k
  setplot previous
  wrdata noise1.txt inoise_spectrum

else

  * AC from each source from the mid-band fit frequency to the pole's, in 1 MHz steps
  alter vin ac = 1
  ac lin 16 1meg 16meg
  wrdata ac_in.txt v(y1p,y1n) v(y2p,y2n) v(fb)
  alter vin ac = 0
  alter vdac1 ac = 1
  ac lin 16 1meg 16meg
  wrdata ac_dac1.txt v(y1p,y1n) v(y2p,y2n) v(fb)
  alter vdac1 ac = 0
  alter vdac2 ac = 1
  ac lin 16 1meg 16meg
  wrdata ac_dac2.txt v(y1p,y1n) v(y2p,y2n) v(fb)
  alter vdac2 ac = 0
  alter vres ac = 1
  ac lin 16 1meg 16meg
  wrdata ac_res.txt v(y1p,y1n)
  alter vres ac = 0

end
echo "finished"
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
