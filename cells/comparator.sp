* tonebit comparator

.subckt comparator inp inn clk pd q qb vdda vssa

* PMOS that sit off with the full supply across them in power-down use
* L = 0.2 um or longer. At L = 0.15 um they leak about 1.3 uA at ff_hot.

* StrongARM input pair and tail
Xin_p xp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 0.81 V common mode at ss_cold, small for low kickback
Xin_n xn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 0.81 V common mode at ss_cold, small for low kickback
Xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the pair source low

* StrongARM latch
Xlat_np set_n reset_n xp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration gm against output load
Xlat_nn reset_n set_n xn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration gm against output load
Xlat_pp set_n reset_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, small for light output load
Xlat_pn reset_n set_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, small for light output load

* Reset the StrongARM while the clock is low
Xrst_op set_n clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a period
Xrst_on reset_n clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a period
Xrst_xp xp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the pair drains, no memory
Xrst_xn xn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the pair drains, no memory

* Buffer the StrongARM outputs
* Inverters isolate the latch nodes from the SR latch, whose input load
* depends on its state. Driven directly, it moved decisions by 0.1 to 0.3 mV.
Xbs1_n set set_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light, equal load on the latch
Xbs1_p set set_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light, equal load on the latch
Xbr1_n reset reset_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light, equal load on the latch
Xbr1_p reset reset_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light, equal load on the latch
Xbs2_n set_d set vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the SR latch input
Xbs2_p set_d set vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores during reset only
Xbr2_n reset_d reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the SR latch input
Xbr2_p reset_d reset vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores during reset only

* Hold the decision in a NAND SR latch
Xsr_pa dec set_d vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast set edge
Xsr_pb dec decb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holding only
Xsr_na dec decb sr_mp vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
Xsr_nb sr_mp set_d vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
Xsr_pc decb reset_d vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset edge
Xsr_pd decb dec vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holding only
Xsr_nc decb dec sr_mn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
Xsr_nd sr_mn reset_d vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair

* Delay the retiming clock
Xdly1_n dly1 clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
Xdly1_p dly1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.9 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the delay
Xdly2_n dly2 dly1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
Xdly2_p dly2 dly1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.9 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the delay
Xdly3_n dly3 dly2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
Xdly3_p dly3 dly2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.9 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the delay
Xdly4_n dly4 dly3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
Xdly4_p dly4 dly3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.9 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the delay
Xdly5_n ckdb dly4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the slow edge, drives ckd and the master
Xdly5_p ckdb dly4 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ squares the slow edge, drives ckd and the master
Xdly6_n ckd ckdb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edge on the slave pass gates
Xdly6_p ckd ckdb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp edge on the slave pass gates

* Retime master, open while ckd is low
* The master captures dec alone, so that q and qb come from one bit. Two halves that
* captured dec and decb separately both took one level when a slow decision left both set.
Xms_tn m ckdb dec vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xms_tp m ckd dec vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xms_in mb m vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper loop only
Xms_ip mb m vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper loop only
Xms_kp1 ms_kp mb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
Xms_kp2 m ckdb ms_kp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
Xms_kn2 m ckd ms_kn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
Xms_kn1 ms_kn mb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only

* Drive the slave from both polarities of the master bit
Xms_an na m vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ wide, the slave edge speed sets its random skew
Xms_ap na m vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ wide, the slave edge speed sets its random skew
Xms_bn nb mb vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ wide, the slave edge speed sets its random skew
Xms_bp nb mb vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ wide, the slave edge speed sets its random skew

* Retime slave, open while ckd is high
* Both slave nodes switch together through equal paths, so that q and qb rise and fall alike.
Xsl_tan sa ckd nb vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ wide for a fast, well matched slave edge
Xsl_tap sa ckdb nb vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ wide for a fast, well matched slave edge
Xsl_tbn sb ckd na vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ wide for a fast, well matched slave edge
Xsl_tbp sb ckdb na vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ wide for a fast, well matched slave edge
Xsl_kbp1 sl_kbp1 sa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
Xsl_kbp2 sl_kbp2 vssa sl_kbp1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the power-down device of sa, always on
Xsl_kbp3 sb ckd sl_kbp2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
Xsl_kbn3 sb ckdb sl_kbn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
Xsl_kbn1 sl_kbn sa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
Xsl_kbn2 sl_kbn vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the power-down device of sa, always off

* Clear the slave in power-down
Xsl_kap1 sl_kap1 sb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
Xsl_kap2 sl_kap2 pd sl_kap1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
Xsl_kap3 sa ckd sl_kap2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
Xsl_kan3 sa ckdb sl_kan vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
Xsl_kan1 sl_kan sb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
Xsl_kan2 sl_kan pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls sa low in power-down

* Drive q and qb
Xout_qn q sb vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sharp edges into the DAC gate logic
Xout_qp q sb vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ sharp edges into the DAC gate logic
Xout_qbn qb sa vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sharp edges into the DAC gate logic
Xout_qbp qb sa vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ sharp edges into the DAC gate logic

* Wire loads
Cw_clk clk vssa 3f $ wire load estimate
Cw_ckd ckd vssa 2f $ wire load estimate
Cw_ckdb ckdb vssa 2f $ wire load estimate
Cw_setn set_n vssa 0.5f $ wire load estimate
Cw_resetn reset_n vssa 0.5f $ wire load estimate
Cw_dec dec vssa 1f $ wire load estimate
Cw_decb decb vssa 1f $ wire load estimate
Cw_q q vssa 3f $ wire load estimate
Cw_qb qb vssa 3f $ wire load estimate

.ends comparator
