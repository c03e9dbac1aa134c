# integrator1 layout: kit generator cells placed in one row at explicit coordinates, every terminal taken
# by a straight metal2 line to its net's metal3 track in the channel above (gates, upper resistor ends,
# capacitors) or below (drains, sources, guard rings, lower resistor ends) the row.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/integrator1.tcl
set here [file dirname [file normalize [info script]]]
set out [file normalize $here/../build/layout]
file mkdir $out
cd $out
source $here/lib.tcl

snap internal
drc off
load integrator1 -force


set NL sky130_fd_pr__nfet_01v8_lvt
set N  sky130_fd_pr__nfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set P  sky130_fd_pr__pfet_01v8
set G [um 2.0]         ;# gap between generated cells
set RL 89.25           ;# resistor unit length
set ::rowtop [um 99]   ;# top of the device row
set x 0

# MOS helper: advance x
proc M {gen inst nets args} {
    global x G
    set x [expr {[mos $gen $inst $x 0 $nets {*}$args topc 1 botc 0] + $G}]
}
proc R {inst ntop nbot} {
    global x G RL
    set x [expr {[res $inst $x 0 $ntop $nbot $RL] + $G}]
}
proc RN {inst ntop nbot} {
    global x G
    set x [expr {[res $inst $x 0 $ntop $nbot 81.8 sky130_fd_pr__res_high_po_0p35] + $G}]
}

# ---- integrator: bias diodes, reset switches and the PMOS power-down shorts
for {set i 1} {$i <= 8} {incr i} { M $N xd$i {ibias ibias vssa vssa} w 4 l 2 nf 1 }
M $NL xs1 {outn rst sump vssa} w 0.42 l 1 nf 1
M $NL xs3 {outn pd sump vssa} w 0.42 l 1 nf 1
M $NL xs4 {outp pd sumn vssa} w 0.42 l 1 nf 1
M $NL xs2 {outp rst sumn vssa} w 0.42 l 1 nf 1
M $P  xs5 {outn pdb sump vdda} w 0.42 l 1 nf 1
M $P  xs6 {outp pdb sumn vdda} w 0.42 l 1 nf 1

# ---- ota1
M $N  ota_m10 {o_pdb pd vssa vssa} w 0.42 l 0.18 nf 1
M $P  ota_m11 {o_pdb pd vdda vdda} w 0.84 l 0.18 nf 1
M $P  ota_m12 {o_pg o_pdb vdda vdda} w 1 l 0.15 nf 1
M $N  ota_m3  {o_tail ibias vssa vssa} w 4 l 2 nf 83 m 3
# input pair, common centroid A B B A between dummies
M $NL ota_dm1 {vssa vssa vssa vssa} w 12 l 1 nf 1
M $NL ota_m1a {outn sump o_tail vssa} w 12 l 1 nf 3
M $NL ota_m2a {outp sumn o_tail vssa} w 12 l 1 nf 3
M $NL ota_m2b {outp sumn o_tail vssa} w 12 l 1 nf 3
M $NL ota_m1b {outn sump o_tail vssa} w 12 l 1 nf 3
M $NL ota_dm2 {vssa vssa vssa vssa} w 12 l 1 nf 1
# loads, common centroid A B B A between dummies
M $PL ota_dm3 {vdda vdda vdda vdda} w 24 l 2 nf 1
M $PL ota_m4a {outn o_pg vdda vdda} w 24 l 2 nf 3
M $PL ota_m5a {outp o_pg vdda vdda} w 24 l 2 nf 3
M $PL ota_m5b {outp o_pg vdda vdda} w 24 l 2 nf 3
M $PL ota_m4b {outn o_pg vdda vdda} w 24 l 2 nf 3
M $PL ota_dm4 {vdda vdda vdda vdda} w 24 l 2 nf 1
M $PL ota_m9  {o_pg o_pg vdda vdda} w 12 l 2 nf 3
M $NL ota_m6  {vdda o_cms o_ctail vssa} w 8 l 6 nf 6
M $NL ota_m7  {o_pg vcm o_ctail vssa} w 8 l 6 nf 6
M $N  ota_m8  {o_ctail ibias vssa vssa} w 4 l 2 nf 21 m 3
M $NL ota_m13 {o_cmsp o_pdb o_cms vssa} w 8 l 0.15 nf 1
M $NL ota_m15 {o_cmsn o_pdb o_cms vssa} w 8 l 0.15 nf 1
M $PL ota_m14 {o_cmsp pd o_cms vdda} w 16 l 0.35 nf 1
M $PL ota_m16 {o_cmsn pd o_cms vdda} w 16 l 0.35 nf 1

# ---- three gmc units
foreach k {1 2 3} {
    set p g${k}_
    M $NL ${p}m1  [list sumn sump ${p}tail vssa] w 1.1 l 5 nf 1
    M $NL ${p}m2  [list sump sumn ${p}tail vssa] w 1.1 l 5 nf 1
    M $N  ${p}m3  [list ${p}tail ${p}bn vssa vssa] w 2.8 l 2 nf 1
    M $PL ${p}m4  [list sump ${p}pg vdda vdda] w 1 l 15 nf 1
    M $PL ${p}m5  [list sumn ${p}pg vdda vdda] w 1 l 15 nf 1
    M $NL ${p}m6  [list ${p}sense sump ${p}ctail vssa] w 1.1 l 5 nf 1
    M $NL ${p}m7  [list ${p}sense sumn ${p}ctail vssa] w 1.1 l 5 nf 1
    M $NL ${p}m8  [list ${p}pg vcm ${p}ctail vssa] w 1.1 l 5 nf 1
    M $NL ${p}m9  [list ${p}pg vcm ${p}ctail vssa] w 1.1 l 5 nf 1
    M $N  ${p}m10 [list ${p}ctail ${p}bn vssa vssa] w 2.8 l 2 nf 1
    M $PL ${p}m11 [list ${p}sense ${p}sense vdda vdda] w 1 l 15 nf 1
    M $PL ${p}m17 [list ${p}pg ${p}sense vdda vdda] w 1 l 15 nf 1
    M $PL ${p}m18 [list vdda ${p}pg vdda vdda] w 8 l 8 nf 1
    M $N  ${p}m12 [list ${p}enb gcen vssa vssa] w 0.42 l 0.18 nf 1
    M $P  ${p}m13 [list ${p}enb gcen vdda vdda] w 0.84 l 0.18 nf 1
    M $N  ${p}m14 [list ${p}bn gcen ibias vssa] w 0.42 l 0.5 nf 1
    M $N  ${p}m15 [list ${p}bn ${p}enb vssa vssa] w 0.42 l 0.15 nf 1
    M $P  ${p}m16 [list ${p}pg gcen vdda vdda] w 0.42 l 0.15 nf 1
    M $NL ${p}m19 [list ${p}pg rst ${p}sense vssa] w 1 l 0.15 nf 1
}

# ---- Rin and Rdac: one interdigitated array, dummies at both ends. Chains alternate their ends, so each
# inner node sits in one channel.
R rdum1 vssa vssa
foreach i {1 2 3 4 5} {
    foreach {c a b} {ra inp sump rc dacp sump rb inn sumn rd dacn sumn} {
        set n1 [expr {$i == 1 ? $a : "${c}[expr {$i-1}]"}]
        set n2 [expr {$i == 5 ? $b : "${c}$i"}]
        if {$i % 2} { R x$c$i $n1 $n2 } else { R x$c$i $n2 $n1 }
    }
}
R rdum2 vssa vssa
# ---- ota1 sense resistors, interleaved between dummies
R rdum3 vssa vssa
foreach i {1 2 3 4} {
    foreach {c a b} {ota_rp outp o_cmsp ota_rn outn o_cmsn} {
        set n1 [expr {$i == 1 ? $a : "${c}[expr {$i-1}]"}]
        set n2 [expr {$i == 4 ? $b : "${c}$i"}]
        if {$i % 2} { R $c$i $n1 $n2 } else { R $c$i $n2 $n1 }
    }
}
R rdum4 vssa vssa

# ---- input tap load: two lines of 8 narrow units from the first Rin tap of each side, the resonator's load on
# the Rdac taps mirrored onto the input path, joined by two switches that open it in power-down. Each line is
# drawn end to end, so that only its ends and the switch nodes reach the channels.
set x [resline xrt $x 0 ra1 load_a 8 81.8 $G]
M $NL xst1_n {load_a pdb load_mid vssa} w 8 l 0.15 nf 1
M $PL xst1_p {load_a pd load_mid vdda} w 24 l 0.5 nf 1
M $NL xst2_n {load_mid pdb load_b vssa} w 8 l 0.15 nf 1
M $PL xst2_p {load_mid pd load_b vdda} w 24 l 0.5 nf 1
M $N  xinvert_n {pdb pd vssa vssa} w 0.42 l 0.5 nf 1
M $P  xinvert_p {pdb pd vdda vdda} w 0.84 l 0.5 nf 1
set x [resline xrt_b $x 0 rb1 load_b 8 81.8 $G]

# ---- capacitors: the halves of C1 as two plates each in A B B A order, then ota1's sense bypass pair
set x [expr {$x + [um 4]}]
foreach {inst nt nb side} {c1a1 sump outn 24.7 c1b1 sumn outp 24.7 c1b2 sumn outp 24.7 c1a2 sump outn 24.7 ota_c1 outp o_cms 22.6 ota_c2 outn o_cms 22.6} {
    set x [expr {[mim $inst $x [um 20] $nt $nb $side] + [um 6]}]
}

channels [expr {$x + [um 2]}]

# Make the ports. The first taps of the Rdac strings from the DAC end are ports too, for the loop resonator.
array set port_track {tapp rc1 tapn rd1}
set i 1
foreach p {inp inn dacp dacn tapp tapn outp outn vcm ibias gcen rst pd vdda vssa} {
    set net [expr {[info exists port_track($p)] ? $port_track($p) : $p}]
    portlabel $net $p $i
    lappend port_nets $net
    incr i
}
# Label every inner net with its flat schematic name (xota_tail, xgmc1_tail, sump), so that the extracted
# netlist keeps the names that the benches probe
foreach net [lsort [array names ::trackpos]] {
    if {[lsearch -exact $port_nets $net] >= 0} { continue }
    netlabel $net [schematic_name $net]
}
select top cell
writeall force integrator1
gds write integrator1.gds
puts "wrote $out/integrator1.gds"
quit -noprompt
