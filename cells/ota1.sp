* ota1
.subckt ota1 inp inn outp outn vcm ibias pd vdda vssa

* input pair
xm1 outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt W=72 L=1 nf=6 ad=10.44 as=12.18 pd=78.96 ps=92.12
* 150 uA per side keeps the summing node's excursion at a DAC step inside the pair's linear range
xm2 outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt W=72 L=1 nf=6 ad=10.44 as=12.18 pd=78.96 ps=92.12

* tail, 249 bias units for 300 uA
xm3 tail ibias vssa vssa sky130_fd_pr__nfet_01v8 W=996 L=2 nf=249 ad=144.42 as=144.42 pd=1293.42 ps=1293.42

* loads, four times the common-mode diode
xm4 outn pg vdda vdda sky130_fd_pr__pfet_01v8_lvt W=144 L=2 nf=6 ad=20.88 as=24.36 pd=157.92 ps=184.24
* lvt because the regular pfet's 1.1 V threshold at ss_cold leaves no headroom from 1.62 V
xm5 outp pg vdda vdda sky130_fd_pr__pfet_01v8_lvt W=144 L=2 nf=6 ad=20.88 as=24.36 pd=157.92 ps=184.24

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

* sense bypass, so the sense resistance adds no pole inside the common-mode loop. 1 pF per side keeps the
* sense's pole-zero pair below the loop's 15 MHz crossover: 0.5 pF gave 46 deg of common-mode margin at ff_hot
* with the wider amplifier pair below, 1 pF gives 55 deg, and 1.5 pF raises the crossover and gives 53 deg
xc1 outp cms sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xc2 outn cms sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* common-mode amplifier
xm6 vdda cms ctail vssa sky130_fd_pr__nfet_01v8_lvt W=48 L=6 nf=6 ad=6.96 as=8.12 pd=54.96 ps=64.12
* W/L = 8 for ctail headroom with the gates at vcm = 0.81 V when fast and hot: W/L = 3 needed 0.78 V of Vgs for
* the 50 uA that the tail's high current asks, and starved its own tail. L = 6, not 4, keeps the crossover below
* the load gate's pole
xm7 pg vcm ctail vssa sky130_fd_pr__nfet_01v8_lvt W=48 L=6 nf=6 ad=6.96 as=8.12 pd=54.96 ps=64.12
xm8 ctail ibias vssa vssa sky130_fd_pr__nfet_01v8 W=252 L=2 nf=63 ad=36.54 as=36.54 pd=327.54 ps=327.54
* 63 bias units, half of it in the diode at balance
xm9 pg pg vdda vdda sky130_fd_pr__pfet_01v8_lvt W=36 L=2 nf=3 ad=10.44 as=10.44 pd=73.74 ps=73.74

* power-down
* The inverter is 0.18 um long, because at 0.15 um its PMOS, off in power-down, leaked 0.14 uA at ff_hot.
xm10 pdb pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm11 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm12 pg pdb vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota1
