int1_range: output range of the first integrator over which its DC gain stays above 30 dB
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/tonebit.sp
.param vdd=1.8 vddd=1.8

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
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
rd1 dsp dp 100
rd2 dsn dn 100
edac3 dqs mid fb2 0 0.5
edac4 drs mid fb2 0 -0.5
rd3 dqs dq 100
rd4 drs dr 100

* output servo
* The servo holds the output at the differential target through the feedback source, as int1_gain holds it at
* balance, so that each gain is taken at a known swing with the transconductors on.
ediff ydiff 0 y1p y1n 1
vtarget target 0 0
eservo fb vdac target ydiff 1e4
eservo2 fb2 0 y2n y2p 1e4

* first integrator, loaded by the second and by the resonator as in int1_gain
xdut inp inn dp dn tp tn y1p y1n vcm ib1 gcen1 rst pd vdda 0 integrator1
xload y1p y1n dq dr y2p y2n vcm ib2 gcen2 rst pd vdda 0 integrator2
xres y2n y2p tp tn pd vdda 0 resonator

.control
* Find the swing per side where the gain falls through 30 dB, on each side of balance, by bisection.
* A gain below 30 dB at balance, or above it at 0.8 V per side, is an error, not a range.
set floor = 30
set worst = 1
foreach sign 1 -1
  set low = 0
  set high = 0.8
  foreach end 0 0.8
    let target = 2*$sign*$end
    alter vtarget dc = $&target
    op
    tf v(fb) vdac
    let t = transfer_function
    set loop = $&t
    tf v(y1p,y1n) vin
    let g = db(abs(transfer_function/($loop)))
    if $end = 0
      if g < $floor
        echo "ERROR: the gain at balance is $&g dB, below $floor dB"
        quit 1
      end
    else
      if g >= $floor
        echo "ERROR: the gain is still $&g dB at 0.8 V per side"
        quit 1
      end
    end
  end
  repeat 12
    let middle = ($low + $high)/2
    set middle = $&middle
    let target = 2*$sign*$middle
    alter vtarget dc = $&target
    op
    tf v(fb) vdac
    let t = transfer_function
    set loop = $&t
    tf v(y1p,y1n) vin
    let g = db(abs(transfer_function/($loop)))
    if g >= $floor
      set low = $middle
    else
      set high = $middle
    end
  end
  if $sign > 0
    echo "range_high_v = $low"
  else
    echo "range_low_v = $low"
  end
  if $low < $worst
    set worst = $low
  end
end
echo "range_30db_v = $worst"

* resource use, with the total analysis time and the process CPU
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

* Report ngspice's analysis time for the CI summary
.options acct

* Solve with KLU, as int2_gain does. With the sparse solver, one of the sweep's operating points at ss_cold failed
* after gmin and source stepping once each gmc unit had its reset switch (doc/notes/int2-gain-latched-operating-point.md).
.options klu
.end
