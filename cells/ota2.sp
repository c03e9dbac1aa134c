* ota2
.subckt ota2 inp inn outp outn vcm ibias pd vdda vssa

* input pair
xm1 outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt W=24 L=1 nf=2 ad=3.48 as=6.96 pd=26.32 ps=52.64
* gm near 0.7 mS for about 30 dB against the sense resistors, L = 1 to keep gds under 1/Rcm
xm2 outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt W=24 L=1 nf=2 ad=3.48 as=6.96 pd=26.32 ps=52.64

* tail, 83 bias units for 100 uA
xm3 tail ibias vssa vssa sky130_fd_pr__nfet_01v8 W=332 L=2 nf=83 ad=48.14 as=48.14 pd=431.14 ps=431.14

* loads, half steered by the common-mode loop and half held by a fixed mirror
* Steering half of each load halves the common-mode loop gain and the gate capacitance on pg, which moves the
* load-gate pole above the crossover. At 1.98 V the whole load on pg left the loop under 45 deg.
xm4 outn pg vdda vdda sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* twice the common-mode diode, lvt because the regular pfet's 1.1 V threshold at ss_cold leaves no headroom
xm5 outp pg vdda vdda sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm17 outn pb vdda vdda sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* four times the fixed diode, 24 uA per side, about a quarter of the 100 uA tail
xm18 outp pb vdda vdda sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm19 pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* five bias units, 6 uA, for 24 uA per side in the fixed half
xm20 pb ibias vssa vssa sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 ad=2.9 as=2.9 pd=26.45 ps=26.45

* common-mode sense, 83 kOhm per side
xr1 outp s1 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
* four 20.8 kOhm units, so that the output resistance follows the integrators' resistors
xr2 s1 s2 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xr3 s2 s3 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xr4 s3 cmsp vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xr5 outn s5 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xr6 s5 s6 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xr7 s6 s7 vssa sky130_fd_pr__res_high_po w=1.41 l=89.25
xr8 s7 cmsn vssa sky130_fd_pr__res_high_po w=1.41 l=89.25

* sense switches, open in power-down so that no input current flows through the sense resistors. They sit at
* mid-rail, where a transmission gate is weakest: lvt devices this wide stay below 1.4 kOhm there at ss_cold
* (1.7% of a sense side), so the sense stays a linear average of the outputs
xm13 cmsp pdb cms vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm14 cmsp pd cms vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm15 cmsn pdb cms vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm16 cmsn pd cms vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sense bypass, so the sense resistance adds no pole inside the common-mode loop. 0.48 pF per side, twice the
* earlier area, gives back the margin that the wider amplifier pair below costs
xc1 outp cms sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xc2 outn cms sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* common-mode amplifier
xm6 vdda cms ctail vssa sky130_fd_pr__nfet_01v8_lvt W=16 L=7 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
* W/L = 2.3 for ctail headroom with the gates at vcm = 0.81 V when fast and hot, where W/L = 1 starved its own
* tail. L = 7 keeps the crossover below the load gate's pole, for 45 deg of common-mode margin at ff_hot
xm7 pg vcm ctail vssa sky130_fd_pr__nfet_01v8_lvt W=16 L=7 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
xm8 ctail ibias vssa vssa sky130_fd_pr__nfet_01v8 W=84 L=2 nf=21 ad=12.18 as=12.18 pd=109.18 ps=109.18
* 21 bias units, half of it in the diode at balance
xm9 pg pg vdda vdda sky130_fd_pr__pfet_01v8_lvt W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* power-down
* The inverter is 0.18 um long, because at 0.15 um its PMOS, off in power-down, leaked 0.14 uA at ff_hot.
xm10 pdb pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm11 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm12 pg pdb vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm21 pb pdb vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimate
cw1 outp vssa 15f
* wire load estimate
cw2 outn vssa 15f
* wire load estimate
cw3 pg vssa 10f
* wire load estimate
cw4 tail vssa 10f
* wire load estimate
cw5 pb vssa 5f
.ends ota2
