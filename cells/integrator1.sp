* integrator1
.subckt integrator1 inp inn dacp dacn tapp tapn outp outn vcm ibias gcen rst pd vdda vssa

* bias diode, eight units for 9.6 uA
xd ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8

* input resistors, five 20.8 kOhm units per side for 104 kOhm
xra1 inp ra1 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xra2 ra1 ra2 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xra3 ra2 ra3 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xra4 ra3 ra4 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xra5 ra4 sump vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrb1 inn rb1 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrb2 rb1 rb2 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrb3 rb2 rb3 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrb4 rb3 rb4 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrb5 rb4 sumn vssa sky130_fd_pr__res_high_po w=1.41 l=89.25

* input tap load, the resonator's 658 kOhm per side as one line between the first input taps
* The resonator loads the first Rdac1 taps and takes 2.5% off the DAC path, so the input taps carry the same load
* to keep Rin1 and Rdac1 in ratio. Between the two sides it holds the differential gain and draws no common-mode current.
xrt1 ra1 rt1 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrt2 rt1 rt2 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrt3 rt2 rt3 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrt4 rt3 rt4 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrt5 rt4 rt5 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrt6 rt5 rt6 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrt7 rt6 rt7 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrt8 rt7 load_a vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrt9 load_b rt9 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrt10 rt9 rt10 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrt11 rt10 rt11 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrt12 rt11 rt12 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrt13 rt12 rt13 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrt14 rt13 rt14 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrt15 rt14 rt15 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8
xrt16 rt15 rb1 vssa sky130_fd_pr__res_high_po w=0.35 l=81.8

* invert power-down for the tap load's switches and the PMOS shorts
xinvert_n pdb pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, long for no leakage
xinvert_p pdb pd vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, long for no leakage

* open the tap load in power-down
* The resonator opens each of its lines with one switch, so this line, which stands for both, opens with two of
* the same in series. They sit in the middle of the line, where it rests at the common mode.
xst1_n load_a pdb load_mid vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the resonator's switch
xst1_p load_a pd load_mid vdda sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as the resonator's switch
xst2_n load_mid pdb load_b vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the resonator's switch
xst2_p load_mid pd load_b vdda sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as the resonator's switch

* feedback resistors, the same units as the input resistors
* The first tap from the DAC end is a port, where the resonator injects, so that only a fifth of its current
* reaches the summing node and its resistor shunts the summing node by well under 1%.
xrc1 dacp tapp vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrc2 tapp rc2 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrc3 rc2 rc3 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrc4 rc3 rc4 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrc5 rc4 sump vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrd1 dacn tapn vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrd2 tapn rd2 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrd3 rd2 rd3 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrd4 rd3 rd4 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrd5 rd4 sumn vssa sky130_fd_pr__res_high_po w=1.41 l=89.25

* integrating capacitors, 2.48 pF per side for T1 = 258 ns, two plates each under the kit's 30 um limit
* 1.8 pF let y1 pass the OTA's 30 dB range by 80 mV at ff_hot, where the resistors and capacitors are low
xc1a sump outn sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc1b sump outn sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc2a sumn outp sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc2b sumn outp sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7

* reset switches
xs1 outn rst sump vssa sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum W and long L keep the off leakage far below the net conductance at 125 C
xs2 outp rst sumn vssa sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3 outn pd sump vssa sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 outp pd sumn vssa sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* In power-down the side at the higher input rests 0.15 to 0.25 V below VDDA, where the NMOS shorts hardly
* conduct. The OTA loads' leakage then lifted that side above the input and crossed to the other side through every
* off switch, and left through one input pin. A PMOS beside each power-down short holds that side at its input.
xs5 outn pdb sump vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum W and long L, off by 0.4 V or more while converting
xs6 outp pdb sumn vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum W and long L, off by 0.4 V or more while converting

* amplifier
xota sump sumn outp outn vcm ibias pd vdda vssa ota1

* leak compensation, three units for gc near 0.85 of 19.2 uS
xgmc1 sump sumn vcm ibias gcen rst vdda vssa gmc
xgmc2 sump sumn vcm ibias gcen rst vdda vssa gmc
xgmc3 sump sumn vcm ibias gcen rst vdda vssa gmc
.ends integrator1
