model block run: comparator kickback on the second integrator's output
.include block_corner.inc
.include block_cells.inc
.include block_kit_cells.inc

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd 0 0
vrst rst 0 0
vgc gcen 0 {vdd}
vmid mid 0 {vdd/2}

* clock through two kit inverters, as in the edges run
vclock clock 0 pulse(0 {vddd} 0 50p 50p 15.575n 31.25n)
xclock1 clock 0 0 vddd vddd clock_b sky130_fd_sc_hd__inv_2
xclock2 clock_b 0 0 vddd vddd clk sky130_fd_sc_hd__inv_2

* Two copies of integrator2 driving the comparator as in the modulator, one held 5 mV above balance and one 5 mV
* below, so that their comparators decide high and low. The servo on each second DAC input is filtered over
* 10 ms, which holds the balance point at DC and leaves the integrator free over the run.
.subckt kick_side y2p y2n q qb clk mid gcen rst pd vdda vddd target=5m
xbias pd ib1 ib2 vcm vdda 0 bias
rs1 mid y1p 100
rs2 mid y1n 100
vtarget y2p shifted {target}
eservo raw 0 y2n shifted 1e4
rservo raw fb 1meg
cservo fb 0 10n
edac1 d2sp mid fb 0 0.5
edac2 d2sn mid fb 0 -0.5
rd1 d2sp d2p 100
rd2 d2sn d2n 100
xint2 y1p y1n d2p d2n y2p y2n vcm ib2 gcen rst pd vdda 0 integrator2
xload y2n y2p mid mid pd vdda 0 resonator
cw1 y2p 0 20f
cw2 y2n 0 20f
xclock_path clk pd cks vddd vdda 0 clock_shifter
xcomp y2p y2n cks pd q qb vdda 0 comparator
.ends kick_side

xhigh y2p_high y2n_high q_high qb_high clk mid gcen rst pd vdda vddd kick_side target=5m
xlow y2p_low y2n_low q_low qb_low clk mid gcen rst pd vdda vddd kick_side target=-5m

.options trtol=1 klu
.control
set wr_singlescale
set wr_vecnames
save v(y2p_high) v(y2n_high) v(y2p_low) v(y2n_low) v(q_high) v(q_low) v(vdda)
tran 10p 95n 0 0.1n

* Check the decisions
meas tran q_high find v(q_high) at=90n
meas tran q_low find v(q_low) at=90n
meas tran supply find v(vdda) at=90n
let decided = (q_high gt 0.9*supply) and (q_low lt 0.1*supply)
echo "kickback_decided = $&decided"

* Keep the part of each output's disturbance that follows the decision
let high = v(y2p_high) - v(y2n_high)
let low = v(y2p_low) - v(y2n_low)
meas tran high_rest find high at=62.4n
meas tran low_rest find low at=62.4n
let kick = ((high - high_rest) - (low - low_rest))/2
let unsigned = ((high - high_rest) + (low - low_rest))/2
meas tran kick_max max kick from=62.5n to=93.75n
meas tran kick_min min kick from=62.5n to=93.75n
meas tran kick_max_at max_at kick from=62.5n to=93.75n
meas tran kick_min_at min_at kick from=62.5n to=93.75n
meas tran kick_reset find kick at=78n
meas tran kick_next find kick at=93.75n
meas tran kick_area integ kick from=62.5n to=93.75n
meas tran unsigned_max max unsigned from=62.5n to=93.75n
meas tran unsigned_min min unsigned from=62.5n to=93.75n

* Report both excursions with their times, and what is left before reset and at the next sampling edge
let high_delay = kick_max_at - 62.5n
let low_delay = kick_min_at - 62.5n
let unsigned_peak = max(abs(unsigned_max), abs(unsigned_min))
echo "kickback_max_v = $&kick_max"
echo "kickback_max_delay_s = $&high_delay"
echo "kickback_min_v = $&kick_min"
echo "kickback_min_delay_s = $&low_delay"
echo "kickback_before_reset_v = $&kick_reset"
echo "kickback_next_edge_v = $&kick_next"
echo "kickback_area_v_s = $&kick_area"
echo "kickback_unsigned_v = $&unsigned_peak"
wrdata kickback.txt kick unsigned
echo "finished"
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
