clock: delay from the clk pin to the comparator's sampling clock, and the clock path's current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/clock_shifter.sp
.include ../cells/comparator.sp
.include ../cells/dac.sp
.param vdd=1.8 vddd=1.8

* Supplies, one for each block and the logic's own
vclock_a vdda_clock 0 {vdd}
vclock_d vddd_clock 0 {vddd}
vcmp vdda_cmp 0 {vdd}
vdac vdda_dac 0 {vdd}
vddd vddd 0 {vddd}
vcm cm 0 {vdd/2}

* Clock through two kit inverters, as the logic drives the pin
vclock clock 0 pulse(0 {vddd} 0 50p 50p 15.575n 31.25n)
xclock1 clock 0 0 vddd vddd clock_b sky130_fd_sc_hd__inv_2
xclock2 clock_b 0 0 vddd vddd clk sky130_fd_sc_hd__inv_2

* Power-down until 1 us, on the logic supply at the pin and on VDDA at the comparator and DAC
vpd_src pd_src 0 pwl(0 0 1u 0 1.0001u {vddd})
xpd_in pd_src 0 0 vddd vddd pd_in sky130_fd_sc_hd__inv_2
vpd_a pd_a_src 0 pwl(0 0 1u 0 1.0001u {vdd})
xpd pd_a_src 0 0 vdda_dac vdda_dac pd sky130_fd_sc_hd__inv_2

* Comparator input, 20 mV alternating every period through the second integrator's output impedance
vdiff_p inp_src cm pulse(-10m 10m 5n 0.5n 0.5n 30.75n 62.5n)
vdiff_n inn_src cm pulse(10m -10m 5n 0.5n 0.5n 30.75n 62.5n)
rsrc_p inp_src inp 100k
rsrc_n inn_src inn 100k
csrc_p inp 0 300f
csrc_n inn 0 300f

* Clock path, comparator and DAC with its resistors
xclock clk pd_in cks vddd_clock vdda_clock 0 clock_shifter
xcmp inp inn cks pd q qb vdda_cmp 0 comparator
xdac q qb pd d1p d1n d2p d2n vdda_dac 0 dac
xr1p d1p cm 0 sky130_fd_pr__res_high_po w=1.41 l=432
xr1n d1n cm 0 sky130_fd_pr__res_high_po w=1.41 l=432
xr2p d2p cm 0 sky130_fd_pr__res_high_po w=1.41 l=900
xr2n d2n cm 0 sky130_fd_pr__res_high_po w=1.41 l=900

.control
set num_threads=1
save v(vdda_cmp) v(vddd) v(clk) v(cks) v(q) v(d1p) v(d1n) i(vclock_a) i(vclock_d) i(vcmp)
tran 0.1n 2.5u
let supply = v(vdda_cmp)[0]
let half = supply/2
let logic_half = v(vddd)[0]/2
let clock_current = -i(vclock_a) - i(vclock_d)
let dac = v(d1p) - v(d1n)
let fails = 0

* Take the currents in power-down with the pin clock running
meas tran clock_pd avg clock_current from=0.5u to=1u
meas tran comparator_pd avg i(vcmp) from=0.5u to=1u
meas tran cks_pd max v(cks) from=0.5u to=1u
if cks_pd gt 0.1*supply
  echo "Error: the sampling clock moved in power-down"
  let fails = fails + 1
end

* Time both clock edges and the DAC edge over 32 periods after release, and take the clock path's current
* between edges
let rise_sum = 0
let loop_sum = 0
let fall_sum = 0
let high_sum = 0
let low_sum = 0
let missed = 0
let k = 1
while k le 32
  let rise = 1
  let fall = 1
  let loop = 1
  meas tran rise trig v(clk) val=$&logic_half rise=$&k td=1.49u targ v(cks) val=$&half rise=$&k td=1.49u
  meas tran fall trig v(clk) val=$&logic_half fall=$&k td=1.49u targ v(cks) val=$&half fall=$&k td=1.49u
  meas tran loop trig v(clk) val=$&logic_half rise=$&k td=1.49u targ dac val=0 cross=$&k td=1.49u
  if (rise gt 31.25n) or (fall gt 31.25n) or (loop gt 31.25n)
    let missed = missed + 1
  end
  let rise_sum = rise_sum + rise
  let fall_sum = fall_sum + fall
  let loop_sum = loop_sum + loop
  let start = 1.5u + (k - 1)*31.25n
  let high_from = start + 5n
  let high_to = start + 15n
  let low_from = start + 21n
  let low_to = start + 31n
  meas tran high avg clock_current from=$&high_from to=$&high_to
  meas tran low avg clock_current from=$&low_from to=$&low_to
  let high_sum = high_sum + high
  let low_sum = low_sum + low
  let k = k + 1
end
if missed gt 0
  echo "Error: $&missed periods lack a clock or DAC edge"
  let fails = fails + 1
end
let q_toggles = 1
meas tran q_toggles when v(q)=$&half cross=16 td=1.49u
if q_toggles gt 2.5u
  echo "Error: q did not follow the input"
  let fails = fails + 1
end

* Report
let value = rise_sum/32*1e9
echo "clock_delay_ns = $&value"
let value = fall_sum/32*1e9
echo "clock_fall_delay_ns = $&value"
let value = loop_sum/32*1e9
echo "dac_delay_ns = $&value"
let value = high_sum/32*1e9
echo "clock_high_idd_na = $&value"
let value = low_sum/32*1e9
echo "clock_low_idd_na = $&value"
let value = clock_pd*1e9
echo "clock_pd_idd_na = $&value"
let value = -comparator_pd*1e9
echo "comparator_pd_idd_na = $&value"
echo "check_failures = $&fails"

* print the analysis time and the process CPU for the CI summary
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc


.end
