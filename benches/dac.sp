DAC on-resistance, edge timing and power-down current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/dac.sp
.param vdd=1.8 vddd=1.8
.option noinit

* Supplies and summing-node stand-in
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm 0 {vdd/2}

* Drive q, qb and pd through kit inverters, toggling q every period from 400 ns
Vq_src q_src 0 PWL(
+ 0n {vddd} 50n {vddd} 50.1n 0 150n 0 150.1n {vddd} 250n {vddd} 250.1n 0 350n 0
+ 350.1n {vddd} 400n {vddd} 400.1n 0 431.25n 0 431.35n {vddd} 462.5n {vddd} 462.6n 0 493.75n 0
+ 493.85n {vddd} 525n {vddd} 525.1n 0 556.25n 0 556.35n {vddd} 587.5n {vddd} 587.6n 0 618.75n 0
+ 618.85n {vddd})
Vqb_src qb_src 0 PWL(
+ 0n 0 50n 0 50.1n {vddd} 150n {vddd} 150.1n 0 250n 0 250.1n {vddd} 350n {vddd}
+ 350.1n 0 400n 0 400.1n {vddd} 431.25n {vddd} 431.35n 0 462.5n 0 462.6n {vddd} 493.75n {vddd}
+ 493.85n 0 525n 0 525.1n {vddd} 556.25n {vddd} 556.35n 0 587.5n 0 587.6n {vddd} 618.75n {vddd}
+ 618.85n 0)
Vpd_src pd_src 0 PWL(0 {vddd} 700n {vddd} 700.1n 0)
Xinv_q q_src 0 0 vddd vddd q sky130_fd_sc_hd__inv_2
Xinv_qb qb_src 0 0 vddd vddd qb sky130_fd_sc_hd__inv_2
Xinv_pd pd_src 0 0 vddd vddd pd sky130_fd_sc_hd__inv_2

* Device under test
Xdac q qb pd d1p d1n d2p d2n vdda 0 dac

* Integrator DAC resistors with current sense
Xr1p d1p r1p 0 sky130_fd_pr__res_high_po w=1.41 l=432
Xr1n d1n r1n 0 sky130_fd_pr__res_high_po w=1.41 l=432
Xr2p d2p r2p 0 sky130_fd_pr__res_high_po w=1.41 l=900
Xr2n d2n r2n 0 sky130_fd_pr__res_high_po w=1.41 l=900
Vs1p r1p vcm 0
Vs1n r1n vcm 0
Vs2p r2p vcm 0
Vs2n r2n vcm 0

.control
set num_threads=1
save v(vdda) v(q) v(qb) v(d1p) v(d1n) v(d2p) v(d2n) i(vdda) i(vs1p) i(vs1n) i(vs2p) i(vs2n)
tran 20p 1200n
let half = v(vdda)[0]/2
let fails = 0

* Take on-resistance with q high, then with q low
meas tran v1p_h find v(d1p) at=140n
meas tran i1p_h find i(vs1p) at=140n
meas tran v1n_l find v(d1n) at=140n
meas tran i1n_l find i(vs1n) at=140n
meas tran v2p_h find v(d2p) at=140n
meas tran i2p_h find i(vs2p) at=140n
meas tran v2n_l find v(d2n) at=140n
meas tran i2n_l find i(vs2n) at=140n
meas tran v1p_l find v(d1p) at=240n
meas tran i1p_l find i(vs1p) at=240n
meas tran v1n_h find v(d1n) at=240n
meas tran i1n_h find i(vs1n) at=240n
meas tran v2p_l find v(d2p) at=240n
meas tran i2p_l find i(vs2p) at=240n
meas tran v2n_h find v(d2n) at=240n
meas tran i2n_h find i(vs2n) at=240n
let supply = v(vdda)[0]
let ron_d1p_high = (supply - v1p_h)/i1p_h
let ron_d1p_low = -v1p_l/i1p_l
let ron_d1n_high = (supply - v1n_h)/i1n_h
let ron_d1n_low = -v1n_l/i1n_l
let ron_d2p_high = (supply - v2p_h)/i2p_h
let ron_d2p_low = -v2p_l/i2p_l
let ron_d2n_high = (supply - v2n_h)/i2n_h
let ron_d2n_low = -v2n_l/i2n_l
let ron_d1_max = max(vecmax(ron_d1p_high), vecmax(ron_d1p_low))
let ron_d1_max = max(ron_d1_max, max(ron_d1n_high, ron_d1n_low))
let ron_d2_max = max(vecmax(ron_d2p_high), vecmax(ron_d2p_low))
let ron_d2_max = max(ron_d2_max, max(ron_d2n_high, ron_d2n_low))

* Check that every level drives current the right way
if (i1p_h le 0) or (i1n_h le 0) or (i2p_h le 0) or (i2n_h le 0)
  echo "Error: a high output sources no current"
  let fails = fails + 1
end
if (i1p_l ge 0) or (i1n_l ge 0) or (i2p_l ge 0) or (i2n_l ge 0)
  echo "Error: a low output sinks no current"
  let fails = fails + 1
end

* Time rise and fall from the driving pin
meas tran d1p_rise trig v(q) val=half rise=1 targ v(d1p) val=half rise=1
meas tran d1p_fall trig v(q) val=half fall=1 targ v(d1p) val=half fall=1
meas tran d2p_rise trig v(q) val=half rise=1 targ v(d2p) val=half rise=1
meas tran d2p_fall trig v(q) val=half fall=1 targ v(d2p) val=half fall=1
meas tran d1n_rise trig v(qb) val=half rise=1 targ v(d1n) val=half rise=1
meas tran d1n_fall trig v(qb) val=half fall=1 targ v(d1n) val=half fall=1
meas tran d2n_rise trig v(qb) val=half rise=1 targ v(d2n) val=half rise=1
meas tran d2n_fall trig v(qb) val=half fall=1 targ v(d2n) val=half fall=1
let skew_d1p = abs(d1p_rise - d1p_fall)
let skew_d1n = abs(d1n_rise - d1n_fall)
let skew_d2p = abs(d2p_rise - d2p_fall)
let skew_d2n = abs(d2n_rise - d2n_fall)
let skew_max = max(max(skew_d1p, skew_d1n), max(skew_d2p, skew_d2n))
let delay_max = max(max(d1p_rise, d1p_fall), max(d1n_rise, d1n_fall))

* Average the supply current with q toggling every period
meas tran idd_toggle avg i(vdda) from=425n to=675n

* Average the currents in power-down
meas tran idd_pd avg i(vdda) from=900n to=1200n
meas tran i1p_pd avg i(vs1p) from=900n to=1200n
meas tran i1n_pd avg i(vs1n) from=900n to=1200n
meas tran i2p_pd avg i(vs2p) from=900n to=1200n
meas tran i2n_pd avg i(vs2n) from=900n to=1200n
let load_pd = abs(i1p_pd) + abs(i1n_pd) + abs(i2p_pd) + abs(i2n_pd)

* Check that power-down floats the outputs
meas tran v1p_pd find v(d1p) at=1190n
meas tran v1n_pd find v(d1n) at=1190n
if (abs(v1p_pd - half) gt 0.05) or (abs(v1n_pd - half) gt 0.05)
  echo "Error: an output is still driven in power-down"
  let fails = fails + 1
end

* Report
echo "ron_d1p_high_ohm = $&ron_d1p_high"
echo "ron_d1p_low_ohm = $&ron_d1p_low"
echo "ron_d1n_high_ohm = $&ron_d1n_high"
echo "ron_d1n_low_ohm = $&ron_d1n_low"
echo "ron_d2p_high_ohm = $&ron_d2p_high"
echo "ron_d2p_low_ohm = $&ron_d2p_low"
echo "ron_d2n_high_ohm = $&ron_d2n_high"
echo "ron_d2n_low_ohm = $&ron_d2n_low"
echo "ron_d1_max_ohm = $&ron_d1_max"
echo "ron_d2_max_ohm = $&ron_d2_max"
let value = d1p_rise*1e12
echo "d1p_rise_ps = $&value"
let value = d1p_fall*1e12
echo "d1p_fall_ps = $&value"
let value = d1n_rise*1e12
echo "d1n_rise_ps = $&value"
let value = d1n_fall*1e12
echo "d1n_fall_ps = $&value"
let value = d2p_rise*1e12
echo "d2p_rise_ps = $&value"
let value = d2p_fall*1e12
echo "d2p_fall_ps = $&value"
let value = d2n_rise*1e12
echo "d2n_rise_ps = $&value"
let value = d2n_fall*1e12
echo "d2n_fall_ps = $&value"
let value = skew_max*1e12
echo "edge_mismatch_ps = $&value"
let value = -idd_toggle*1e6
echo "idd_toggle_ua = $&value"
let value = -idd_pd*1e9
echo "pd_idd_na = $&value"
let value = load_pd*1e9
echo "pd_load_na = $&value"
echo "check_failures = $&fails"

* print the analysis time and the process CPU for the CI summary
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc


.end
