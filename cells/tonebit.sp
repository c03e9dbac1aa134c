* tonebit
.include ../cells/ota1.sp
.include ../cells/ota2.sp
.include ../cells/gmc.sp
.include ../cells/integrator1.sp
.include ../cells/integrator2.sp
.include ../cells/resonator.sp
.include ../cells/bias.sp
.include ../cells/comparator.sp
.include ../cells/dac.sp
.include ../cells/level_shifter.sp
.include ../cells/clock_shifter.sp

.subckt tonebit inp inn clk_in pd_in rst_in gcen_in dout vdda vddd vssa

* digital inputs, shifted from the logic supply
xshift_pd pd_in pd vddd vdda vssa level_shifter
xshift_rst rst_in rst vddd vdda vssa level_shifter
xshift_gcen gcen_in gcen vddd vdda vssa level_shifter

* clock, stopped in power-down on the logic supply
* The clock keeps running in power-down. Switching a level shifter and the comparator's clock gate from VDDA
* drew 2.7 uA at ff and 125 C, so the clock shifter holds the clock low on the logic side before it crosses.
xclock clk_in pd_in clk vddd vdda vssa clock_shifter

* bias
xbias pd ib1 ib2 vcm vdda vssa bias

* loop filter, feedback subtracted by crossing the DAC pairs
xint1 inp inn d1n d1p t1p t1n y1p y1n vcm ib1 gcen rst pd vdda vssa integrator1
xint2 y1p y1n d2n d2p y2p y2n vcm ib2 gcen rst pd vdda vssa integrator2

* resonator, crossed like the first DAC so that y2 is subtracted and sets a noise-transfer zero
xres y2n y2p t1p t1n pd vdda vssa resonator

* quantizer and feedback
xcomp y2p y2n clk pd q qb vdda vssa comparator
xdac q qb pd d1p d1n d2p d2n vdda vssa dac

* output buffer
xb1n qx q vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on q
xb1p qx q vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, light load on q
xb2n dout qx vssa vssa sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the dout pin
xb2p dout qx vdda vdda sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the dout pin

* matching load on qb
* The DAC switches from q and qb through equal paths, so qb carries the same two inverters as q.
xb1dn qbx qb vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xb1n
xb1dp qbx qb vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xb1p
xb2dn dout_dummy qbx vssa vssa sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xb2n, load only
xb2dp dout_dummy qbx vdda vdda sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as xb2p, load only

* wire load estimate
cw1 y1p vssa 20f
* wire load estimate
cw2 y1n vssa 20f
* wire load estimate
cw3 y2p vssa 20f
* wire load estimate
cw4 y2n vssa 20f
* wire load estimate
cw5 d1p vssa 30f
* wire load estimate
cw6 d1n vssa 30f
* wire load estimate
cw7 d2p vssa 30f
* wire load estimate
cw8 d2n vssa 30f
.ends tonebit
