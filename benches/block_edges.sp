model block run: comparator and DAC edges, levels and offset
.include block_corner.inc
.include block_cells.inc
.include block_kit_cells.inc

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd 0 0
vgc gcen 0 {vdd}
vmid mid 0 {vdd/2}
xbias pd ib1 ib2 vcm vdda 0 bias

* Hold both integrators in reset, so that their OTAs keep the summing nodes at vcm and the DACs drive their real
* resistors into them, as in conversion.
vrst rst 0 {vdd}
rs1 mid inp 100
rs2 mid inn 100
xint1 inp inn d1n d1p t1p t1n y1p y1n vcm ib1 gcen rst pd vdda 0 integrator1
xint2 y1p y1n d2n d2p y2p y2n vcm ib2 gcen rst pd vdda 0 integrator2
xres y2n y2p t1p t1n pd vdda 0 resonator
cw5 d1p 0 30f
cw6 d1n 0 30f
cw7 d2p 0 30f
cw8 d2n 0 30f

* The clock edge of the IP is the output of the second inverter, as in the logic's pin drivers, and the clock
* reaches the comparator through the clock shifter, so that the DAC edges carry the whole clock path's delay.
vclock clock 0 pulse(0 {vddd} 0 50p 50p 15.575n 31.25n)
xclock1 clock 0 0 vddd vddd clock_b sky130_fd_sc_hd__inv_2
xclock2 clock_b 0 0 vddd vddd clk sky130_fd_sc_hd__inv_2

* comparator input
* The stimulus include sets the differential source vdiff and the run's length, edge_stop.
.include block_edge_stimulus.inc
ecp cinp_src mid diff 0 0.5
ecn cinn_src mid diff 0 -0.5
rcp cinp_src cinp 1k
rcn cinn_src cinn 1k
xclock_path clk pd cks vddd vdda 0 clock_shifter
xcomp cinp cinn cks pd q qb vdda 0 comparator
xdac q qb pd d1p d1n d2p d2n vdda 0 dac

* Resolve the edges by truncation-error control, as the modulator benches do
.options trtol=1 klu
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(d1p) v(d1n) v(diff)
tran 10p $edge_stop 0 0.25n
wrdata edges.txt v(clk) v(d1p,d1n) v(diff)
echo "finished"
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
