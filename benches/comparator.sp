Comparator decision, retiming and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/clock_shifter.sp
.include ../cells/comparator.sp
.include ../cells/dac.sp
.param vdd=1.8 vddd=1.8
* Tighten the solver, because with the default tolerances a 0.1 mV decision
* follows the integration error rather than the input.
.option noinit reltol=1e-4 vntol=1e-7

* Supplies
Vcmp vdda_cmp 0 {vdd}
Vdac vdda_dac 0 {vdd}
Vddd vddd 0 {vddd}
Vcm cm 0 {vdd/2}

* Preset the decision against the sign, then step the differential input
* Each 531.25 ns segment has its preset edge at 218.75 ns and test edges at
* 468.75 ns and 500 ns. The steady, toggling and power-down runs follow from 9562.5 ns.
Vdiff_p inp_step cm PWL(
+ 0n -2.5m 238.75n -2.5m 239.75n 0.05m 536.25n 0.05m 537.25n 2.5m 770n 2.5m
+ 771n -0.05m 1067.5n -0.05m 1068.5n -2.5m 1301.25n -2.5m 1302.25n 0.15m 1598.75n 0.15m
+ 1599.75n 2.5m 1832.5n 2.5m 1833.5n -0.15m 2130n -0.15m 2131n -2.5m 2363.75n -2.5m
+ 2364.75n 0.5m 2661.25n 0.5m 2662.25n 2.5m 2895n 2.5m 2896n -0.5m 3192.5n -0.5m
+ 3193.5n -2.5m 3426.25n -2.5m 3427.25n 1.5m 3723.75n 1.5m 3724.75n 2.5m 3957.5n 2.5m
+ 3958.5n -1.5m 4255n -1.5m 4256n -2.5m 4488.75n -2.5m 4489.75n 5m 4786.25n 5m
+ 4787.25n 2.5m 5020n 2.5m 5021n -5m 5317.5n -5m 5318.5n -2.5m 5551.25n -2.5m
+ 5552.25n 15m 5848.75n 15m 5849.75n 2.5m 6082.5n 2.5m 6083.5n -15m 6380n -15m
+ 6381n -2.5m 6613.75n -2.5m 6614.75n 50m 6911.25n 50m 6912.25n 2.5m 7145n 2.5m
+ 7146n -50m 7442.5n -50m 7443.5n -2.5m 7676.25n -2.5m 7677.25n 150m 7973.75n 150m
+ 7974.75n 2.5m 8207.5n 2.5m 8208.5n -150m 8505n -150m 8506n -2.5m 8738.75n -2.5m
+ 8739.75n 350m 9036.25n 350m 9037.25n 2.5m 9270n 2.5m 9271n -350m 9567.5n -350m
+ 9568.5n 25m 10000n 25m 10001n -25m)
Vdiff_n inn_step cm PWL(
+ 0n 2.5m 238.75n 2.5m 239.75n -0.05m 536.25n -0.05m 537.25n -2.5m 770n -2.5m
+ 771n 0.05m 1067.5n 0.05m 1068.5n 2.5m 1301.25n 2.5m 1302.25n -0.15m 1598.75n -0.15m
+ 1599.75n -2.5m 1832.5n -2.5m 1833.5n 0.15m 2130n 0.15m 2131n 2.5m 2363.75n 2.5m
+ 2364.75n -0.5m 2661.25n -0.5m 2662.25n -2.5m 2895n -2.5m 2896n 0.5m 3192.5n 0.5m
+ 3193.5n 2.5m 3426.25n 2.5m 3427.25n -1.5m 3723.75n -1.5m 3724.75n -2.5m 3957.5n -2.5m
+ 3958.5n 1.5m 4255n 1.5m 4256n 2.5m 4488.75n 2.5m 4489.75n -5m 4786.25n -5m
+ 4787.25n -2.5m 5020n -2.5m 5021n 5m 5317.5n 5m 5318.5n 2.5m 5551.25n 2.5m
+ 5552.25n -15m 5848.75n -15m 5849.75n -2.5m 6082.5n -2.5m 6083.5n 15m 6380n 15m
+ 6381n 2.5m 6613.75n 2.5m 6614.75n -50m 6911.25n -50m 6912.25n -2.5m 7145n -2.5m
+ 7146n 50m 7442.5n 50m 7443.5n 2.5m 7676.25n 2.5m 7677.25n -150m 7973.75n -150m
+ 7974.75n -2.5m 8207.5n -2.5m 8208.5n 150m 8505n 150m 8506n 2.5m 8738.75n 2.5m
+ 8739.75n -350m 9036.25n -350m 9037.25n -2.5m 9270n -2.5m 9271n 350m 9567.5n 350m
+ 9568.5n -25m 10000n -25m 10001n 25m)

* Toggle the input every period from 10003 ns so that q changes on every edge
Vtoggle_p inp_src inp_step PULSE(0 50m 10003n 0.5n 0.5n 30.75n 62.5n)
Vtoggle_n inn_src inn_step PULSE(0 -50m 10003n 0.5n 0.5n 30.75n 62.5n)

* Second integrator output impedance
Rsrc_p inp_src inp 100k
Rsrc_n inn_src inn 100k
Csrc_p inp 0 300f
Csrc_n inn 0 300f

* Gate the clock to one preset and two test edges per segment, then run it freely
Vclk_src clk_src 0 PULSE(0 {vddd} 0 0.1n 0.1n 15.525n 31.25n)
Ven en 0 PWL(
+ 0n 0 207.5n 0 207.6n {vddd} 238.75n {vddd} 238.85n 0 457.5n 0 457.6n {vddd} 520n {vddd}
+ 520.1n 0 738.75n 0 738.85n {vddd} 770n {vddd} 770.1n 0 988.75n 0 988.85n {vddd} 1051.25n {vddd}
+ 1051.35n 0 1270n 0 1270.1n {vddd} 1301.25n {vddd} 1301.35n 0 1520n 0 1520.1n {vddd} 1582.5n {vddd}
+ 1582.6n 0 1801.25n 0 1801.35n {vddd} 1832.5n {vddd} 1832.6n 0 2051.25n 0 2051.35n {vddd} 2113.75n {vddd}
+ 2113.85n 0 2332.5n 0 2332.6n {vddd} 2363.75n {vddd} 2363.85n 0 2582.5n 0 2582.6n {vddd} 2645n {vddd}
+ 2645.1n 0 2863.75n 0 2863.85n {vddd} 2895n {vddd} 2895.1n 0 3113.75n 0 3113.85n {vddd} 3176.25n {vddd}
+ 3176.35n 0 3395n 0 3395.1n {vddd} 3426.25n {vddd} 3426.35n 0 3645n 0 3645.1n {vddd} 3707.5n {vddd}
+ 3707.6n 0 3926.25n 0 3926.35n {vddd} 3957.5n {vddd} 3957.6n 0 4176.25n 0 4176.35n {vddd} 4238.75n {vddd}
+ 4238.85n 0 4457.5n 0 4457.6n {vddd} 4488.75n {vddd} 4488.85n 0 4707.5n 0 4707.6n {vddd} 4770n {vddd}
+ 4770.1n 0 4988.75n 0 4988.85n {vddd} 5020n {vddd} 5020.1n 0 5238.75n 0 5238.85n {vddd} 5301.25n {vddd}
+ 5301.35n 0 5520n 0 5520.1n {vddd} 5551.25n {vddd} 5551.35n 0 5770n 0 5770.1n {vddd} 5832.5n {vddd}
+ 5832.6n 0 6051.25n 0 6051.35n {vddd} 6082.5n {vddd} 6082.6n 0 6301.25n 0 6301.35n {vddd} 6363.75n {vddd}
+ 6363.85n 0 6582.5n 0 6582.6n {vddd} 6613.75n {vddd} 6613.85n 0 6832.5n 0 6832.6n {vddd} 6895n {vddd}
+ 6895.1n 0 7113.75n 0 7113.85n {vddd} 7145n {vddd} 7145.1n 0 7363.75n 0 7363.85n {vddd} 7426.25n {vddd}
+ 7426.35n 0 7645n 0 7645.1n {vddd} 7676.25n {vddd} 7676.35n 0 7895n 0 7895.1n {vddd} 7957.5n {vddd}
+ 7957.6n 0 8176.25n 0 8176.35n {vddd} 8207.5n {vddd} 8207.6n 0 8426.25n 0 8426.35n {vddd} 8488.75n {vddd}
+ 8488.85n 0 8707.5n 0 8707.6n {vddd} 8738.75n {vddd} 8738.85n 0 8957.5n 0 8957.6n {vddd} 9020n {vddd}
+ 9020.1n 0 9238.75n 0 9238.85n {vddd} 9270n {vddd} 9270.1n 0 9488.75n 0 9488.85n {vddd} 9551.25n {vddd}
+ 9551.35n 0 9582.5n 0 9582.6n {vddd})
Xclk_gate en clk_src 0 0 vddd vddd clk_n sky130_fd_sc_hd__nand2_1
Xclk_drv clk_n 0 0 vddd vddd clk sky130_fd_sc_hd__inv_2

* Power down from 10520 ns
Vpd_src pd_src 0 PWL(0 {vddd} 10520n {vddd} 10520.1n 0)
Xpd_drv pd_src 0 0 vddd vddd pd sky130_fd_sc_hd__inv_2

* Clock path, comparator, its DAC and the DAC resistors into held summing nodes
Xclock clk pd cks vddd vdda_cmp 0 clock_shifter
Xcmp inp inn cks pd q qb vdda_cmp 0 comparator
Xdac q qb pd d1p d1n d2p d2n vdda_dac 0 dac
Xr1p d1p cm 0 sky130_fd_pr__res_high_po w=1.41 l=432
Xr1n d1n cm 0 sky130_fd_pr__res_high_po w=1.41 l=432
Xr2p d2p cm 0 sky130_fd_pr__res_high_po w=1.41 l=900
Xr2n d2n cm 0 sky130_fd_pr__res_high_po w=1.41 l=900

.control
set num_threads=1
save v(inp) v(inn) v(vdda_cmp) v(clk) v(q) v(qb) v(xcmp.dec) v(cks) v(xcmp.ckd) v(xcmp.set_n) v(xcmp.reset_n) i(vcmp) i(vdac)
tran 0.1n 10937.5n
let supply = v(vdda_cmp)[0]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
let fails = 0
let wrong = 0
let sweep_wrong = 0
let late = 0
let retime_min = 1
let retime_max = 0
let segment = 0
let sign = 1
let vdiff = v(inp) - v(inn)
let vcommon = (v(inp) + v(inn))/2

* Walk the sweep, one preset edge and two test edges per 531.25 ns segment
foreach level 0p1 0p1 0p3 0p3 1 1 3 3 10 10 30 30 100 100 300 300 700 700
  let edge = segment*531.25n + 468.75n
  let look = edge - 5n
  let settled = edge + 25n
  if sign gt 0
    set name = "pos_{$level}mv"
  else
    set name = "neg_{$level}mv"
  end

* Check the preset, then time the decision and the retimed output
  meas tran dec_before find v(xcmp.dec) at=$&look
  meas tran dec_after find v(xcmp.dec) at=$&settled
  meas tran q_before find v(q) at=$&look
  meas tran q_after find v(q) at=$&settled
  if ((sign gt 0) and (dec_before gt half)) or ((sign lt 0) and (dec_before lt half))
    echo "Error: the preset edge did not set the opposite decision before $name"
    let fails = fails + 1
  end
  let found = 1
  if abs(dec_after - dec_before) gt half
    meas tran decision trig v(clk) val=$&half rise=1 td=$&look targ v(xcmp.dec) val=$&half cross=1 td=$&look
    let value = decision*1e9
    echo "decision_{$name}_ns = $&value"
  else
    echo "note: no decision change at $name"
    let found = 0
  end
  if abs(q_after - q_before) gt half
    meas tran retime trig v(clk) val=$&half rise=1 td=$&look targ v(q) val=$&half cross=1 td=$&look
    let value = retime*1e9
    echo "retime_{$name}_ns = $&value"
    let retime_min = min(retime_min, retime)
    let retime_max = max(retime_max, retime)
  else
    echo "note: q did not change at $name"
    let found = 0
  end
  if found eq 0
    let late = late + 1
  end

* Check q and qb after both test edges
  let k = 0
  while k lt 2
    let when = edge + k*31.25n + 20n
    meas tran q_now find v(q) at=$&when
    meas tran qb_now find v(qb) at=$&when
    let right = 0
    if (sign gt 0) and (q_now gt high) and (qb_now lt low)
      let right = 1
    end
    if (sign lt 0) and (q_now lt low) and (qb_now gt high)
      let right = 1
    end
    if right eq 0
      echo "note: wrong or partial bit at $name edge $&k"
      let sweep_wrong = sweep_wrong + 1
      if (segment eq 4) or (segment eq 5)
        let wrong = wrong + 1
      end
    end
    let k = k + 1
  end

* Keep the 1 mV figures and the kickback at the +1 mV edge
  if segment eq 4
    let decision_pos = decision
    let retime_pos = retime
    let kick_end = edge + 15n
    meas tran diff_rest find vdiff at=$&look
    meas tran diff_max max vdiff from=$&look to=$&kick_end
    meas tran diff_min min vdiff from=$&look to=$&kick_end
    meas tran common_rest find vcommon at=$&look
    meas tran common_max max vcommon from=$&look to=$&kick_end
    meas tran common_min min vcommon from=$&look to=$&kick_end
    let kick_diff = max(diff_max - diff_rest, diff_rest - diff_min)
    let kick_common = max(common_max - common_rest, common_rest - common_min)
  end
  if segment eq 5
    let decision_neg = decision
    let retime_neg = retime
  end
  if ((segment eq 4) or (segment eq 5)) and (found eq 0)
    echo "Error: no decision or retimed edge at $name"
    let fails = fails + 1
  end
  let segment = segment + 1
  let sign = -sign
end

* Average the supply current, bits steady and then toggling
meas tran idd_steady avg i(vcmp) from=9687.5n to=9937.5n
meas tran idd_toggle avg i(vcmp) from=10187.5n to=10437.5n
meas tran dac_toggle avg i(vdac) from=10187.5n to=10437.5n
meas tran edges_toggle when v(q)=$&half cross=8 td=10187.5n
if edges_toggle gt 10437.5n
  echo "Error: q did not toggle while the supply current was taken"
  let fails = fails + 1
end

* Check power-down with the clock running
meas tran idd_pd avg i(vcmp) from=10625n to=10875n
meas tran dac_pd avg i(vdac) from=10625n to=10875n
meas tran cks_pd max v(cks) from=10625n to=10937.5n
meas tran ckd_pd max v(xcmp.ckd) from=10625n to=10937.5n
meas tran set_pd min v(xcmp.set_n) from=10625n to=10937.5n
meas tran reset_pd min v(xcmp.reset_n) from=10625n to=10937.5n
meas tran q_pd max v(q) from=10625n to=10937.5n
meas tran qb_pd min v(qb) from=10625n to=10937.5n
let quiet = 1
if (cks_pd gt low) or (ckd_pd gt low) or (set_pd lt high) or (reset_pd lt high)
  echo "Error: an internal clock or latch node moved in power-down"
  let quiet = 0
  let fails = fails + 1
end
if (q_pd gt low) or (qb_pd lt high)
  echo "Error: q and qb are not held at 0 and 1 in power-down"
  let quiet = 0
  let fails = fails + 1
end

* Report
let value = max(decision_pos, decision_neg)*1e9
echo "decision_ns = $&value"
let value = max(retime_pos, retime_neg)*1e9
echo "retime_ns = $&value"
let value = (retime_max - retime_min)*1e12
echo "retime_spread_ps = $&value"
echo "wrong_bits = $&wrong"
let value = kick_diff*1e3
echo "kickback_diff_mv = $&value"
let value = kick_common*1e3
echo "kickback_common_mv = $&value"
echo "sweep_wrong_bits = $&sweep_wrong"
echo "late_decisions = $&late"
let value = -idd_toggle*1e6
echo "idd_ua = $&value"
let value = -idd_steady*1e6
echo "idd_steady_ua = $&value"
let value = -dac_toggle*1e6
echo "dac_idd_ua = $&value"
let value = -idd_pd*1e9
echo "pd_idd_na = $&value"
let value = -dac_pd*1e9
echo "pd_dac_idd_na = $&value"
echo "pd_quiet = $&quiet"
echo "check_failures = $&fails"

* print the analysis time and the process CPU for the CI summary
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc


.end
