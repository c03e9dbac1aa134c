int1_gain: DC gain, boost and net conductance of the first integrator
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/tonebit.sp
.param vdd=1.8 vddd=1.8

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* pd and rst from the logic supply through the IP's level shifters
* gcen is switched between operating points, where ngspice can settle a shifter's cross-coupled pair in a false
* state, so it is driven at VDDA level as the shifter's output would be.
vpd pd_logic 0 0
vrst rst_logic 0 0
xshift_pd pd_logic pd vddd vdda 0 level_shifter
xshift_rst rst_logic rst vddd vdda 0 level_shifter
vgc1 gcen1 0 {vdd}
vgc2 gcen2 0 {vdd}
xbias pd ib1 ib2 vcm vdda 0 bias

* input and feedback sources, 100 Ohm per side
vin vin 0 0
vdac vdac 0 0
vmid mid 0 {vdd/2}
ein1 sp mid vin 0 0.5
ein2 sn mid vin 0 -0.5
edac1 dsp mid fb 0 0.5
edac2 dsn mid fb 0 -0.5
rs1 sp inp 100
rs2 sn inn 100
rd1 dsp dm 100
vmeas dm dp 0
rd2 dsn dn 100
edac3 dqs mid fb2 0 0.5
edac4 drs mid fb2 0 -0.5
rd3 dqs dq 100
rd4 drs dr 100

* balance servo
* The servo closes the integrator's DC path through its feedback source, so the balance point is unique with gmc
* balanced even when gc exceeds G. Every gain is taken inside this loop and divided by v(fb)/vdac, which gives the
* open-loop gain at the same operating point.
eservo fb vdac y1n y1p 1e4
* A second servo holds the load's output at balance through its DAC input, as the loop does in conversion, so that
* the resonator loads the taps and y2 without closing a DC path around the first integrator.
eservo2 fb2 0 y2n y2p 1e4

* first integrator, loaded by the second with its compensation held on, and by the resonator from its output
xdut inp inn dp dn tp tn y1p y1n vcm ib1 gcen1 rst pd vdda 0 integrator1
xload y1p y1n dq dr y2p y2n vcm ib2 gcen2 rst pd vdda 0 integrator2
vtap tp tq 0
xres y2n y2p tq tn pd vdda 0 resonator

.control
* balance point with compensation on
op
let balance = v(fb)
set balance = $&balance
let tail = min(min(v(xdut.xgmc1.tail), v(xdut.xgmc2.tail)), v(xdut.xgmc3.tail))
let cm = (v(y1p)+v(y1n))/2
set tail = $&tail
set cm = $&cm
let cm_error = abs(cm - v(vcm))
let ctail = v(xdut.xota.ctail)
set ctail = $&ctail
set working = 1
let residue = abs(v(y1p)-v(y1n))
if residue > 0.05
  echo "ERROR: no balance point, the output rests $&residue V from balance with its DC path closed"
  set working = 0
end
if cm_error > 0.1
  echo "ERROR: the output common mode rests $&cm_error V from vcm, so the OTA's common-mode loop has lost control"
  set working = 0
end

* loop sensitivity
tf v(fb) vdac
let t = transfer_function
set loop = $&t

* open-loop gains from the feedback and input sources
tf v(y1p,y1n) vdac
let t = transfer_function/($loop)
set t1 = $&t
tf v(xdut.sump,xdut.sumn) vdac
let t = transfer_function/($loop)
set t2 = $&t
tf i(vmeas) vdac
let t = transfer_function/($loop)
set t3 = $&t
tf i(vtap) vdac
let t = transfer_function/($loop)
set t9 = $&t
tf v(y1p,y1n) vin
let t = transfer_function/($loop)
set t4 = $&t

* repeat with compensation off
alter vgc1 dc = 0
tf v(fb) vdac
let t = transfer_function
set loop = $&t
tf v(y1p,y1n) vdac
let t = transfer_function/($loop)
set t5 = $&t
tf v(xdut.sump,xdut.sumn) vdac
let t = transfer_function/($loop)
set t6 = $&t
tf i(vmeas) vdac
let t = transfer_function/($loop)
set t7 = $&t
tf i(vtap) vdac
let t = transfer_function/($loop)
set t10 = $&t
tf v(y1p,y1n) vin
let t = transfer_function/($loop)
set t8 = $&t

* net conductance from the Norton current of the feedback path
* The current that the first tap passes to the resonator never reaches the summing node, so it is taken off.
let rdac = (0.5-($t2)/2)/(($t3)-($t9))
let g_net = 1e9/(rdac*($t1))
let rdac_off = (0.5-($t6)/2)/(($t7)-($t10))
let g_net_off = 1e9/(rdac_off*($t5))
let gain_on = db(abs($t4))
let gain_off = db(abs($t8))

* offset referred to the input by the ratio of the feedback and input gains
let offset_mv = 1e3*($balance)*($t1)/($t4)

echo "gain_on_db = $&gain_on"
echo "gain_off_db = $&gain_off"
echo "g_net_off_ns = $&g_net_off"
echo "offset_mv = $&offset_mv"
echo "tail_vds_v = $tail"
echo "output_cm_v = $cm"
echo "ota_ctail_v = $ctail"

* Judge only a working integrator. The OTA's loaded gain is at least 30 dB, and the input split costs 6 dB, so an
* uncompensated gain below 18 dB means that the OTA has lost more than half its gain and the boost is a ratio of
* two broken gains.
if gain_off < 18
  echo "ERROR: the uncompensated gain is $&gain_off dB, below the 18 dB floor of a working integrator"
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

* Report ngspice's analysis time for the CI summary
.options acct
.end
