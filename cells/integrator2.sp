* integrator2
.subckt integrator2 inp inn dacp dacn outp outn vcm ibias gcen rst pd vdda vssa

* bias diode, four units for 4.8 uA
xd ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4

* input resistors, six units per side for 125 kOhm
* 0.35 um wide, so the substrate capacitance of the feedback resistors adds no loop delay to the second DAC path
xra1 inp ra1 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xra2 ra1 ra2 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xra3 ra2 ra3 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xra4 ra3 ra4 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xra5 ra4 ra5 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xra6 ra5 sump vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrb1 inn rb1 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrb2 rb1 rb2 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrb3 rb2 rb3 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrb4 rb3 rb4 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrb5 rb4 rb5 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrb6 rb5 sumn vssa sky130_fd_pr__res_high_po w=0.35 l=19.97

* feedback resistors, twenty-three units for 479 kOhm, c = 0.26
* c scales inversely with T1, so 0.26 with the first integrator at T1 = 258 ns keeps the loop of c = 0.35 at 187.5 ns
xrc1 dacp rc1 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc2 rc1 rc2 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc3 rc2 rc3 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc4 rc3 rc4 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc5 rc4 rc5 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc6 rc5 rc6 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc7 rc6 rc7 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc8 rc7 rc8 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc9 rc8 rc9 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc10 rc9 rc10 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc11 rc10 rc11 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc12 rc11 rc12 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc13 rc12 rc13 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc14 rc13 rc14 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc15 rc14 rc15 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc16 rc15 rc16 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc17 rc16 rc17 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc18 rc17 rc18 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc19 rc18 rc19 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc20 rc19 rc20 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc21 rc20 rc21 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc22 rc21 rc22 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrc23 rc22 sump vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd1 dacn rd1 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd2 rd1 rd2 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd3 rd2 rd3 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd4 rd3 rd4 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd5 rd4 rd5 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd6 rd5 rd6 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd7 rd6 rd7 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd8 rd7 rd8 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd9 rd8 rd9 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd10 rd9 rd10 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd11 rd10 rd11 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd12 rd11 rd12 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd13 rd12 rd13 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd14 rd13 rd14 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd15 rd14 rd15 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd16 rd15 rd16 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd17 rd16 rd17 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd18 rd17 rd18 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd19 rd18 rd19 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd20 rd19 rd20 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd21 rd20 rd21 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd22 rd21 rd22 vssa sky130_fd_pr__res_high_po w=0.35 l=19.97
xrd23 rd22 sumn vssa sky130_fd_pr__res_high_po w=0.35 l=19.97

* integrating capacitors, 1 pF per side for T2 = 125 ns. Every path into this last integrator scales with 1/C2,
* so its size leaves the single-bit loop unchanged and sets only the output swing: 1 pF keeps y2 inside the
* OTA's range at +-0.75 FS with the low resistors and capacitors of ff_hot
xc1 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xc2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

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

* invert power-down for the PMOS shorts
xinvert_n pdb pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, long for no leakage
xinvert_p pdb pd vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, long for no leakage

* amplifier
xota sump sumn outp outn vcm ibias pd vdda vssa ota2

* leak compensation, one unit against G2(0) of about 9.5 uS, where OTA1's output resistance is in series with R2
xgmc1 sump sumn vcm ibias gcen rst vdda vssa gmc

* wire load estimate
cw1 sump vssa 10f
* wire load estimate
cw2 sumn vssa 10f
.ends integrator2
