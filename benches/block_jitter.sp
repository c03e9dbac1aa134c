model block run: noise and edge slope of the comparator's retiming delay chain
.include block_corner.inc
.include block_cells.inc
.include block_kit_cells.inc

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd 0 0
vmid mid 0 {vdd/2}

* One comparator per stage of the chain. Each stage's input is first tied to its output through a unity-gain
* source, which settles it at its switching threshold, and then held there by a noiseless source. The held input
* overrides the stages before it, so each stage's output carries the noise of that stage alone.
etie1 tie1 0 xstage1.dly1 0 1
vhold1 hold1 tie1 0
xstage1 mid mid hold1 pd q1 qb1 vdda 0 comparator
etie2 tie2 0 xstage2.dly2 0 1
vhold2 xstage2.dly1 tie2 0
xstage2 mid mid 0 pd q2 qb2 vdda 0 comparator
etie3 tie3 0 xstage3.dly3 0 1
vhold3 xstage3.dly2 tie3 0
xstage3 mid mid 0 pd q3 qb3 vdda 0 comparator
etie4 tie4 0 xstage4.dly4 0 1
vhold4 xstage4.dly3 tie4 0
xstage4 mid mid 0 pd q4 qb4 vdda 0 comparator
etie5 tie5 0 xstage5.ckdb 0 1
vhold5 xstage5.dly4 tie5 0
xstage5 mid mid 0 pd q5 qb5 vdda 0 comparator
etie6 tie6 0 xstage6.ckd 0 1
vhold6 xstage6.ckdb tie6 0
xstage6 mid mid 0 pd q6 qb6 vdda 0 comparator

* The same chain switching, clocked as in the edges run, for the slope of each edge
vclock clock 0 pulse(0 {vddd} 0 50p 50p 15.575n 31.25n)
xclock1 clock 0 0 vddd vddd clock_b sky130_fd_sc_hd__inv_2
xclock2 clock_b 0 0 vddd vddd clk sky130_fd_sc_hd__inv_2
xclock_path clk pd cks vddd vdda 0 clock_shifter
vinp cinp mid 10m
vinn cinn mid -10m
xedge cinp cinn cks pd q qb vdda 0 comparator
xdac q qb pd d1p d1n d2p d2n vdda 0 dac
cw1 d1p 0 30f
cw2 d1n 0 30f
cw3 d2p 0 30f
cw4 d2n 0 30f

.control
set wr_singlescale
set wr_vecnames
set holds = ( hold1 xstage2.dly1 xstage3.dly2 xstage4.dly3 xstage5.dly4 xstage6.ckdb )
set outputs = ( xstage1.dly1 xstage2.dly2 xstage3.dly3 xstage4.dly4 xstage5.ckdb xstage6.ckd )
set edges = ( xedge.dly1 xedge.dly2 xedge.dly3 xedge.dly4 xedge.ckdb xedge.ckd )
set directions = ( fall rise fall rise fall rise )

* Find each stage's switching threshold
op
set thresholds = ( )
foreach stage 1 2 3 4 5 6
  let threshold = v($holds[$stage])
  set thresholds = ( $thresholds $&threshold )
  echo "stage{$stage}_threshold_v = $&threshold"
end

* Time each stage's output through its threshold after the second rising clock edge
tran 10p 36n 0 10p
foreach stage 1 2 3 4 5 6
  let slope = deriv(v($edges[$stage]))
  meas tran crossing when v($edges[$stage])=$thresholds[$stage] $directions[$stage]=1 td=31.25n
  meas tran rate find slope at=crossing
  let delay = crossing - 31.25n
  echo "stage{$stage}_delay_s = $&delay"
  echo "stage{$stage}_slope_v_per_s = $&rate"
end

* Hold every stage at its threshold and take the noise at its output
foreach stage 1 2 3 4 5 6
  alter etie$stage gain = 0
  alter vhold$stage dc = $thresholds[$stage]
end
op
foreach stage 1 2 3 4 5 6
  let bias = v($outputs[$stage]) - v($holds[$stage])
  echo "stage{$stage}_bias_offset_v = $&bias"
end
foreach stage 1 2 3 4 5 6
  alter vhold$stage ac = 1
  noise v($outputs[$stage]) vhold$stage dec 20 1k 100g
  setplot previous
  wrdata jitter_noise{$stage}.txt onoise_spectrum
  alter vhold$stage ac = 0
end
echo "finished"
rusage all
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] in ('(sh)', '(dash)', '(bash)') else p; s = open('/proc/%d/stat' % p).read().split(); print('process CPU time (seconds)', '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
