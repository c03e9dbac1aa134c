* integrator2
.subckt integrator2 inp inn dacp dacn outp outn vcm ibias gcen rst pd vdda vssa

* bias diode, four units for 4.8 uA
xd1 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 W=16 L=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* input resistors, three units per side for 62.5 kOhm
xra1 inp ra1 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xra2 ra1 ra2 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xra3 ra2 sump vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrb1 inn rb1 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrb2 rb1 rb2 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrb3 rb2 sumn vssa sky130_fd_pr__res_high_po w=1.41 l=89.25

* feedback resistors, ten units for 208 kOhm, c = 0.30
xrc1 dacp rc1 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrc2 rc1 rc2 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrc3 rc2 rc3 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrc4 rc3 rc4 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrc5 rc4 rc5 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrc6 rc5 rc6 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrc7 rc6 rc7 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrc8 rc7 rc8 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrc9 rc8 rc9 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrc10 rc9 sump vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrd1 dacn rd1 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrd2 rd1 rd2 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrd3 rd2 rd3 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrd4 rd3 rd4 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrd5 rd4 rd5 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrd6 rd5 rd6 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrd7 rd6 rd7 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrd8 rd7 rd8 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrd9 rd8 rd9 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xrd10 rd9 sumn vssa sky130_fd_pr__res_high_po w=1.41 l=89.25

* integrating capacitors, 1.0 pF per side for T2 = 62.5 ns
xc1 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
xc2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25

* reset switches
xs1 outn rst sump vssa sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum W and long L keep the off leakage far below the net conductance at 125 C
xs2 outp rst sumn vssa sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3 outn pd sump vssa sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 outp pd sumn vssa sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* amplifier
xota sump sumn outp outn vcm ibias pd vdda vssa ota

* leak compensation, two units against G2(0) of about 14 uS with OTA1's output resistance in series with R2
xgmc1 sump sumn vcm ibias gcen vdda vssa gmc
xgmc2 sump sumn vcm ibias gcen vdda vssa gmc

* wire load estimate
cw1 sump vssa 10f
* wire load estimate
cw2 sumn vssa 10f
.ends integrator2
