# Helpers for the integrator1 layout: place kit generator cells at explicit coordinates and read back
# their terminal geometry, then join terminals with straight metal2 lines to metal3 tracks.
# Units are Magic internal units (magscale 1 2): 200 per um.

proc um {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# via1 with its pads: the 0.085 um enclosure along dir (x or y)
proc via1 {x y {dir y}} {
    if {$dir eq "y"} { set hx 26; set hy 32 } else { set hx 32; set hy 26 }
    rect metal1 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect metal2 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}
proc via2 {x y} {
    rect metal2 [expr {$x-28}] [expr {$y-37}] [expr {$x+28}] [expr {$y+37}]
    rect metal3 [expr {$x-33}] [expr {$y-33}] [expr {$x+33}] [expr {$y+33}]
    rect via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
}
proc via3 {x y} {
    rect metal3 [expr {$x-38}] [expr {$y-38}] [expr {$x+38}] [expr {$y+38}]
    rect metal4 [expr {$x-38}] [expr {$y-38}] [expr {$x+38}] [expr {$y+38}]
    rect via3 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
}

# Read the rectangles of some layers from a generated cell's .mag file
proc readmag {cell} {
    set f [open $cell.mag]
    set layer ""
    set d [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            dict lappend d $layer [list $a $b $c $e]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            dict set d FIXED [list $a $b $c $e]
        }
    }
    close $f
    return $d
}

# Place generator gen (a sky130:: procedure name without the namespace) as inst with the lower left of its
# fixed bounding box at (x, y). Returns {origin_x origin_y rects width height}.
proc place {gen inst x y args} {
    # the generator puts the lower left of the cell's fixed box at the box
    box values $x $y $x $y
    magic::gencell sky130::$gen $inst {*}$args
    set cell [instance list celldef $inst]
    writeall force $cell
    set r [readmag $cell]
    lassign [dict get $r FIXED] fx1 fy1 fx2 fy2
    set ox [expr {$x - $fx1}]
    set oy [expr {$y - $fy1}]
    return [list $ox $oy $r [expr {$fx2-$fx1}] [expr {$fy2-$fy1}]]
}

# Terminal lines. Each entry of ::lines: {net channel x y_end}; a line is drawn from (x, y_end) to the
# net's track in channel top or bot.
set ::lines {}
proc term {net chan x y} { lappend ::lines [list $net $chan $x $y] }

# A MOSFET: nets {d g s b}. Gate goes up to the top channel, drain, source and guard ring down.
proc mos {gen inst x y nets args} {
    lassign [place $gen $inst $x $y {*}$args] ox oy r w h
    lassign $nets nd ng ns nb
    set dc [expr {[string match *pfet* $gen] ? "pdiffc" : "ndiffc"}]
    set tc [expr {[string match *pfet* $gen] ? "nsubdiffcont" : "psubdiffcont"}]
    # diffusion contact columns
    set cols [dict create]
    foreach q [dict get $r $dc] {
        lassign $q a b c e
        dict lappend cols $a [list $b $e]
    }
    set xs [lsort -integer [dict keys $cols]]
    set i 0
    foreach xa $xs {
        set net [expr {$i % 2 == 0 ? $ns : $nd}]
        set xc [expr {$ox + $xa + 17}]
        set ytop -1000000
        foreach seg [dict get $cols $xa] {
            lassign $seg b e
            set yv [expr {$oy + $b + 20}]
            via1 $xc $yv y
            if {$yv > $ytop} { set ytop $yv }
        }
        rect metal2 [expr {$xc-26}] $ytop [expr {$xc+26}] [expr {$y - 100}]
        term $net bot $xc [expr {$y - 100}]
        incr i
    }
    # gate contacts, joined per row
    set rows [dict create]
    foreach q [dict get $r polycont] {
        lassign $q a b c e
        dict lappend rows $b [list $a $c $e]
    }
    set gx ""
    set ybot 1000000
    foreach yb [dict keys $rows] {
        set x1 1000000; set x2 -1000000
        foreach q [dict get $rows $yb] {
            lassign $q a c e
            if {$a < $x1} { set x1 $a; set fc $c }
            if {$c > $x2} { set x2 $c }
        }
        set ym [expr {$oy + ($yb + $e) / 2}]
        rect metal1 [expr {$ox + $x1 - 12}] [expr {$ym - 23}] [expr {$ox + $x2 + 12}] [expr {$ym + 23}]
        if {$gx eq ""} { set gx [expr {$ox + ($x1 + $fc) / 2}] }
        via1 $gx $ym x
        if {$ym < $ybot} { set ybot $ym }
    }
    set ytopdev [expr {$y + $h + 100}]
    rect metal2 [expr {$gx-26}] $ybot [expr {$gx+26}] $ytopdev
    term $ng top $gx $ytopdev
    # guard ring: contact on its left side
    set best ""
    foreach q [dict get $r $tc] {
        lassign $q a b c e
        if {($e - $b) > ($c - $a) && ($best eq "" || $a < [lindex $best 0])} { set best $q }
    }
    lassign $best a b c e
    set rx [expr {$ox + ($a + $c) / 2}]
    set ry [expr {$oy + ($b + $e) / 2}]
    rect viali [expr {$rx-17}] [expr {$ry-17}] [expr {$rx+17}] [expr {$ry+17}]
    via1 $rx $ry y
    rect metal2 [expr {$rx-26}] $ry [expr {$rx+26}] [expr {$y - 100}]
    term $nb bot $rx [expr {$y - 100}]
    return [expr {$x + $w}]
}

# A res_high_po_1p41 unit: net ntop at its upper end, nbot at its lower end
proc res {inst x y ntop nbot len {gen sky130_fd_pr__res_high_po_1p41}} {
    lassign [place $gen $inst $x $y l $len] ox oy r w h
    set ends {}
    foreach q [dict get $r viali] {
        lassign $q a b c e
        lappend ends [list [expr {$ox + ($a + $c) / 2}] [expr {$oy + ($b + $e) / 2}] $b]
    }
    lassign [lsort -integer -index 1 $ends] lo hi
    lassign $lo xl yl; lassign $hi xh yh
    via1 $xl $yl y
    rect metal2 [expr {$xl-26}] $yl [expr {$xl+26}] [expr {$y - 100}]
    term $nbot bot $xl [expr {$y - 100}]
    via1 $xh $yh y
    rect metal2 [expr {$xh-26}] $yh [expr {$xh+26}] $::rowtop
    term $ntop top $xh $::rowtop
    return [expr {$x + $w}]
}

# A line of count res_high_po units joined end to end by metal2 straps inside the row, so that its inner nodes
# need no channel track. The first unit's lower end is nstart. The last unit's free end is nend, at the bottom
# channel for an even count. Returns the x right of the line.
proc resline {prefix x y nstart nend count len gap {gen sky130_fd_pr__res_high_po_0p35}} {
    set previous ""
    for {set i 1} {$i <= $count} {incr i} {
        lassign [place $gen $prefix$i $x $y l $len] ox oy r w h
        set ends {}
        foreach q [dict get $r viali] {
            lassign $q a b c e
            lappend ends [list [expr {$ox + ($a + $c) / 2}] [expr {$oy + ($b + $e) / 2}]]
        }
        lassign [lsort -integer -index 1 $ends] lo hi
        via1 {*}$lo y
        via1 {*}$hi y
        # join to the previous unit, at the top after an odd unit and at the bottom after an even one
        if {$previous ne ""} {
            set side [expr {$i % 2 == 0 ? 1 : 0}]
            lassign [lindex $previous $side] xa ya
            lassign [lindex [list $lo $hi] $side] xb yb
            rect metal2 [expr {$xa-26}] [expr {$ya-32}] [expr {$xb+26}] [expr {$yb+32}]
        }
        if {$i == 1} {
            lassign $lo xl yl
            rect metal2 [expr {$xl-26}] $yl [expr {$xl+26}] [expr {$y - 100}]
            term $nstart bot $xl [expr {$y - 100}]
        }
        if {$i == $count} {
            if {$count % 2 == 0} {
                lassign $lo xe ye
                rect metal2 [expr {$xe-26}] $ye [expr {$xe+26}] [expr {$y - 100}]
                term $nend bot $xe [expr {$y - 100}]
            } else {
                lassign $hi xe ye
                rect metal2 [expr {$xe-26}] $ye [expr {$xe+26}] $::rowtop
                term $nend top $xe $::rowtop
            }
        }
        set previous [list $lo $hi]
        set x [expr {$x + $w + $gap}]
    }
    return $x
}

# A MIM capacitor: top plate (metal4) ntop, bottom plate (metal3) nbot, both taken up to the top channel
proc mim {inst x y ntop nbot side} {
    lassign [place sky130_fd_pr__cap_mim_m3_1 $inst $x $y w $side l $side] ox oy r w h
    lassign [lindex [dict get $r mimcapcontact] 0] a b c e
    # top plate: a metal4 strip from the plate's top edge up to the channel
    set xt [expr {$ox + $a + 100}]
    rect metal4 [expr {$xt-40}] [expr {$oy + $e - 100}] [expr {$xt+40}] $::rowtop
    lappend ::m4lines [list $ntop $xt]
    # bottom plate: a metal3 tab above its top edge, via2, metal2 up to the channel
    set m3top -1000000
    foreach q [dict get $r metal3] { if {[lindex $q 3] > $m3top} { set m3top [lindex $q 3] } }
    set m3top [expr {$oy + $m3top}]
    set xb [expr {$ox + $c - 100}]
    rect metal3 [expr {$xb-40}] [expr {$m3top-20}] [expr {$xb+40}] [expr {$m3top+200}]
    set yb [expr {$m3top + 150}]
    via2 $xb $yb
    rect metal2 [expr {$xb-26}] $yb [expr {$xb+26}] $::rowtop
    term $nbot top $xb $::rowtop
    return [expr {$x + $w}]
}
set ::m4lines {}

# Draw the tracks: every net of a channel gets its own metal3 track, listed in order
proc channels {linkx} {
    set tracks(top) {}; set tracks(bot) {}
    foreach l $::lines {
        lassign $l net chan x y
        if {[lsearch -exact $tracks($chan) $net] < 0} { lappend tracks($chan) $net }
    }
    foreach l $::m4lines {
        set net [lindex $l 0]
        if {[lsearch -exact $tracks(top) $net] < 0} { lappend tracks(top) $net }
    }
    foreach chan {top bot} {
        set i 0
        foreach net $tracks($chan) {
            if {$chan eq "top"} {
                set ty($chan,$net) [expr {$::rowtop + 300 + 200 * $i}]
            } else {
                set ty($chan,$net) [expr {-100 - 300 - 200 * $i}]
            }
            set xmin($chan,$net) 1000000000; set xmax($chan,$net) -1000000000
            incr i
        }
    }
    # nets in both channels get a link column right of everything
    set links {}
    foreach net $tracks(top) {
        if {[lsearch -exact $tracks(bot) $net] >= 0} { lappend links $net }
    }
    set k 0
    foreach net $links {
        set x [expr {$linkx + 200 * $k}]
        lappend ::lines [list $net top $x $ty(bot,$net)]
        lappend ::lines [list $net bot $x $ty(bot,$net)]
        rect metal2 [expr {$x-26}] $ty(bot,$net) [expr {$x+26}] $ty(top,$net)
        incr k
    }
    foreach l $::lines {
        lassign $l net chan x y
        set t $ty($chan,$net)
        rect metal2 [expr {$x-26}] $y [expr {$x+26}] $t
        via2 $x $t
        if {$x < $xmin($chan,$net)} { set xmin($chan,$net) $x }
        if {$x > $xmax($chan,$net)} { set xmax($chan,$net) $x }
    }
    foreach l $::m4lines {
        lassign $l net x
        set t $ty(top,$net)
        rect metal4 [expr {$x-40}] $::rowtop [expr {$x+40}] $t
        via3 $x $t
        if {$x < $xmin(top,$net)} { set xmin(top,$net) $x }
        if {$x > $xmax(top,$net)} { set xmax(top,$net) $x }
    }
    foreach chan {top bot} {
        foreach net $tracks($chan) {
            set t $ty($chan,$net)
            # at least 1 um long, for metal3's minimum area
            set x2 [expr {max($xmax($chan,$net) + 40, $xmin($chan,$net) + 200)}]
            rect metal3 [expr {$xmin($chan,$net) - 40}] [expr {$t-40}] $x2 [expr {$t+40}]
            set ::trackpos($net) [list $xmin($chan,$net) $t]
        }
    }
}

proc portlabel {net name idx} {
    netlabel $net $name
    port make $idx
}

# The flat schematic name of a layout net: ota1's nets are xota_*, its sense resistor chains' inner nodes
# s1 to s3 and s5 to s7, and each gmc unit's nets xgmcK_*
proc schematic_name {net} {
    if {[regexp {^o_(.+)$} $net -> rest]} { return xota_$rest }
    if {[regexp {^ota_rp([1-3])$} $net -> i]} { return xota_s$i }
    if {[regexp {^ota_rn([1-3])$} $net -> i]} { return xota_s[expr {$i + 4}] }
    if {[regexp {^g([1-3])_(.+)$} $net -> k rest]} { return xgmc${k}_$rest }
    return $net
}

# A label on a net's metal3 track, which is no port
proc netlabel {net name} {
    lassign $::trackpos($net) x t
    box values $x [expr {$t-40}] [expr {$x+80}] [expr {$t+40}]
    label $name FreeSans 0.5 0 0 0 c metal3
}
