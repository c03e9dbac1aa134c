int2_gain: DC gain and net conductance of the second integrator
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/tonebit.sp
.param vdd=1.8 vddd=1.8

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* pd from the logic supply through the IP's level shifter
* gcen is switched between operating points, where ngspice can settle a shifter's cross-coupled pair in a false
* state, so it is driven at VDDA level as the shifter's output would be. rst is driven low at VDDA level for the
* same reason: with rst through a shifter, the operating point of a latched second integrator (three gmc units)
* failed at ss_cold in three mismatch samples once each gmc unit had its reset switch, as gmin and source stepping
* stopped on a singular matrix inside the gmc units.
vpd pd_logic 0 0
xshift_pd pd_logic pd vddd vdda 0 level_shifter
vrst rst 0 0
vgc1 gcen1 0 {vdd}
vgc2 gcen2 0 {vdd}
xbias pd ib1 ib2 vcm vdda 0 bias

* input and feedback sources, 100 Ohm per side
vin vin 0 0
vdac vdac 0 0
vmid mid 0 {vdd/2}
ein1 sp mid infb 0 0.5
ein2 sn mid infb 0 -0.5
edac1 dsp mid fb 0 0.5
edac2 dsn mid fb 0 -0.5
rs1 sp inp 100
rs2 sn inn 100
rd1 mid dp 100
rd2 mid dn 100
rd3 dsp dm 100
vmeas dm dq 0
rd4 dsn dr 100

* balance servos
* The servos close both integrators' DC paths through their sources, so the balance point is unique with gmc
* balanced even when gc exceeds G. Every gain is taken inside the second loop and divided by v(fb)/vdac, which gives
* the open-loop gain at the same operating point.
eservo1 infb vin y1n y1p 1e4
eservo2 fb vdac y2n y2p 1e4

* second integrator, fed from the first
xsource inp inn dp dn tp tn y1p y1n vcm ib1 gcen1 rst pd vdda 0 integrator1
xdut y1p y1n dq dr y2p y2n vcm ib2 gcen2 rst pd vdda 0 integrator2

* Load y2 and the first integrator's taps with a resonator each, from the mid-supply source. One resonator from y2
* into the taps would close a DC path around integrator2 once the first servo opens.
xresload y2n y2p mid mid pd vdda 0 resonator
xrestap mid mid tp tn pd vdda 0 resonator

.control
* balance point of both integrators
op
let input = v(infb)
set input = $&input
let balance = v(fb)
let offset_mv = 1e3*balance
set offset_mv = $&offset_mv
let tail = v(xdut.xgmc1.tail)
let cm = (v(y2p)+v(y2n))/2
set tail = $&tail
set cm = $&cm
let cm_error = abs(cm - v(vcm))
let ctail = v(xdut.xota.ctail)
set ctail = $&ctail
set working = 1
let residue = abs(v(y2p)-v(y2n))
if residue > 0.05
  echo "ERROR: no balance point, the output rests $&residue V from balance with its DC path closed"
  set working = 0
end
if cm_error > 0.1
  echo "ERROR: the output common mode rests $&cm_error V from vcm, so the OTA's common-mode loop has lost control"
  set working = 0
end

* Hold the first integrator's input at its balance and open its servo, because a closed first loop would pin y1
* and hide OTA1's output resistance, which is in series with R2 at the second summing node.
alter vin dc = $input
alter eservo1 gain = 0

* loop sensitivity
tf v(fb) vdac
let t = transfer_function
set loop = $&t

* open-loop gains from the feedback source
tf v(y2p,y2n) vdac
let t = transfer_function/($loop)
set t1 = $&t
tf v(xdut.sump,xdut.sumn) vdac
let t = transfer_function/($loop)
set t2 = $&t
tf i(vmeas) vdac
let t = transfer_function/($loop)
set t3 = $&t

* repeat with this integrator's compensation off
alter vgc2 dc = 0
tf v(fb) vdac
let t = transfer_function
set loop = $&t
tf v(y2p,y2n) vdac
let t = transfer_function/($loop)
set t4 = $&t
tf v(xdut.sump,xdut.sumn) vdac
let t = transfer_function/($loop)
set t5 = $&t
tf i(vmeas) vdac
let t = transfer_function/($loop)
set t6 = $&t

* net conductance from the Norton current of the feedback path
let rdac = (0.5-($t2)/2)/($t3)
let g_net = 1e9/(rdac*($t1))
let rdac_off = (0.5-($t5)/2)/($t6)
let g_net_off = 1e9/(rdac_off*($t4))
let gain_on = db(abs($t1))
let gain_off = db(abs($t4))
echo "gain_on_db = $&gain_on"
echo "gain_off_db = $&gain_off"
echo "g_net_off_ns = $&g_net_off"
echo "offset_mv = $offset_mv"
echo "tail_vds_v = $tail"
echo "output_cm_v = $cm"
echo "ota_ctail_v = $ctail"

* Judge only a working integrator. The OTA's loaded gain is at least 30 dB, and the input split costs 11.7 dB, so an
* uncompensated gain below 12 dB means that the OTA has lost more than half its gain and the boost is a ratio of
* two broken gains.
if gain_off < 12
  echo "ERROR: the uncompensated gain is $&gain_off dB, below the 12 dB floor of a working integrator"
  set working = 0
end
if $working = 0
  echo "note: the integrator is not working, so it gets no g_net_ns and no boost_db"
else
  echo "g_net_ns = $&g_net"
  if g_net > 0
    let boost = gain_on - gain_off
    echo "boost_db = $&boost"
  else
    echo "note: the net output conductance is not positive, so the integrator latches and has no boost"
  end
end

* resource use, with the total analysis time and the process CPU
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

* Solve with KLU
* With the sparse solver, the operating point of a latched second integrator (three gmc units) failed to converge
* in two mismatch samples at ss_cold, so the bench gave no value where it must read a negative g_net.
.options klu

* Report ngspice's analysis time for the CI summary
.options acct
.end
