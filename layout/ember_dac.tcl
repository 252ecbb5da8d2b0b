# ember_dac: the bias DAC, drawn; run from build/layout (make layout-dac)

# Strips of five 0.5/20 gates on five shared poly bands (vbn), the units folded as 5 + 5 + 4 and
# the diode's long stack as eight strips, ordered about the block's centre. Wiring stays on li,
# metal1 and metal2, because metal3 and up belong to the macro.

drc off
snap internal
file delete -force ember_dac.mag
load ember_dac

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] devices.tcl]

# The groups of units and the drain node that each drives through its switch
set groups {base 16 b0 1 b1 2 b2 4 b3 8}
set drains {base dbase b0 d0 b1 d1 b2 d2 b3 d3}
set gates {base vdd b0 t0 b1 t1 b2 t2 b3 t3}

# Geometry, um
set W 0.5            ;# strip width, the devices' W
set GL 20.0          ;# gate length
set pitch 0.8        ;# strip pitch: 0.5 diffusion and 0.3 between strips
set dummy_gap 0.5    ;# between a dummy and its neighbour, whose poly is apart from the bands
set zone 0.95        ;# diffusion edge to tap row across a poly contact zone
set bare 0.55        ;# diffusion edge to tap row with nothing between
set tap_h 0.41

# Bands along a strip, from its left diffusion edge: an end contact takes 0.31, a bare
# junction between two gates in series 0.3.
# How the 4-device strip sits against the common length: it takes bands 1 to 4 and ends in a
# contact between band 4 and band 5, and band 5 runs on over field past its end. The gap
# before band 5 is widened from 0.3 to 0.45 in every strip to hold that contact. So all
# strips share the same five bands: each of the 4-device strip's gates has the same length,
# the same poly on either side and the same neighbours as any other gate, and the fifth band
# keeps the poly pattern regular across the block, at the cost of one 0.45 um junction in
# the 5-device strips. Shortening the 4-device strip instead would leave a hole in the band
# and put the last gate of some strips at a poly edge.
set band_x {0.31 20.61 40.91 61.21 81.66}
set strip_len 101.97         ;# 5-device strip
set short_len 81.52          ;# 4-device strip
set left_c 0.145             ;# contact centres
set right_c 101.825
set gap_c 81.375

# Horizontal plan: the switches in a row under the left end, their gate lines rising at the
# left, then the metal2 buses, then the block
set sw_x0 0.9
set sw_pitch 2.4
set sw_y 1.0
set y_ibline 0.45
set n_sw [expr {[llength $groups] / 2}]
set x_col0 [expr {$sw_x0 + ($n_sw - 1) * $sw_pitch + 1.0 + 0.7}]
set columns {}
set k 0
foreach net {vss d3 d2 d1 d0 dbase md5_20 ibias} {
    dict set columns $net [expr {$x_col0 + 0.8 * $k}]
    incr k
}
set xs [expr {$x_col0 + 0.8 * ($k - 1) + 0.9}]
set xe [expr {$xs + $strip_len}]
set x_jump [expr {$xe + 0.55}]   ;# metal2 jumper between strips on the right that are apart
set x_rbus [expr {$xe + 1.35}]   ;# metal1 vss bus on the right
set x_max [expr {$x_rbus + 0.7}]
set x_tap0 0.3
set x_tap1 [expr {$x_rbus + 0.35}]
# Each switch's drain node runs up its own metal1 level to its bus, the leftmost highest
set y_level0 [expr {$sw_y + 2.0 + 0.55 * ($n_sw - 1)}]

# Contact on a diffusion strip of width w at y, with li, and up to metal1 when m1 is set
proc dcontact {x y w m1} {
    rect ndc [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + $w - 0.06}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.02}] [expr {$x + 0.085}] [expr {$y + $w + 0.02}]
    if {$m1} {
        rect mcon [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + $w - 0.06}]
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$y + $w}]
    }
}

# Poly contact pad 0.17 tall from y, from x0 to x1, with li, and up to metal1 when m1 is set
proc pcontact {x0 x1 y m1} {
    rect pc $x0 $y $x1 [expr {$y + 0.17}]
    rect li [expr {$x0 - 0.08}] $y [expr {$x1 + 0.08}] [expr {$y + 0.17}]
    if {$m1} {
        rect mcon $x0 $y $x1 [expr {$y + 0.17}]
        rect m1 [expr {$x0 - 0.03}] [expr {$y - 0.06}] [expr {$x1 + 0.03}] [expr {$y + 0.23}]
    }
}

# p-tap row from x0 to x1 at y, contacted; metal1 from xm0 to xm1
proc taprow {x0 x1 y xm0 xm1} {
    rect psd $x0 $y $x1 [expr {$y + 0.41}]
    rect psc [expr {$x0 + 0.12}] [expr {$y + 0.12}] [expr {$x1 - 0.12}] [expr {$y + 0.29}]
    rect li [expr {$x0 + 0.04}] [expr {$y + 0.12}] [expr {$x1 - 0.04}] [expr {$y + 0.29}]
    rect mcon [expr {$xm0 + 0.03}] [expr {$y + 0.12}] [expr {$xm1 - 0.03}] [expr {$y + 0.29}]
    rect m1 $xm0 [expr {$y + 0.06}] $xm1 [expr {$y + 0.35}]
}

# Strips, as lists {tag kind left right}: kind 5 or 4 devices, or dummy (5 on vss); left and
# right are the nets at the strip's ends (for a 4-device strip "right" is its contact before
# band 5). A unit's strips run from its drain: A (devices 0-4) left to right, B (5-9) right
# to left, C (10-13) left to right, ending on vss.
proc unit {prefix drain} {
    return [list \
        [list ${prefix}A 5 $drain ${prefix}_5] \
        [list ${prefix}B 5 ${prefix}_10 ${prefix}_5] \
        [list ${prefix}C 4 ${prefix}_10 vss]]
}
# The diode's 39-segment stack, in two halves of four strips, one in each half of the block
set half_stack(top) [list \
    {md5s1 5 ibias md5_5} {md5s2 5 md5_10 md5_5} {md5s3 5 md5_10 md5_15} {md5s4 5 md5_20 md5_15}]
set half_stack(bottom) [list \
    {md5s5 5 md5_20 md5_25} {md5s6 5 md5_30 md5_25} {md5s7 5 md5_30 md5_35} {md5s8 4 vss md5_35}]

# Units of each group, shared between the halves; an odd one goes to the centre cluster
set half_items(top) {}
set half_items(bottom) {}
set odd {}
set priority 0
foreach {name count} $groups {
    set drain [dict get $drains $name]
    set each [expr {$count / 2}]
    foreach half {top bottom} offset [list 0 $each] {
        for {set k 0} {$k < $each} {incr k} {
            set u [expr {$offset + $k}]
            lappend half_items($half) [list [expr {($k + 0.5) / $each}] $priority [unit m${name}u$u $drain]]
        }
    }
    if {$count % 2} { lappend odd $name [unit m${name}u[expr {$count - 1}] $drain] }
    incr priority
}
# The diode: two units in each half with the half stack between them, the fifth unit odd
foreach half {top bottom} first {0 2} {
    foreach k {0 1 2} {
        if {$k == 1} {
            set item $half_stack($half)
        } else {
            set item [unit md[expr {$first + $k / 2}] ibias]
        }
        lappend half_items($half) [list [expr {($k + 0.5) / 3.0}] $priority $item]
    }
}
lappend odd md [unit md4 ibias]
if {[lsort [dict keys $odd]] ne {b0 md}} {
    error "ember_dac: the centre cluster takes one odd unit of b0 and of the diode, not [dict keys $odd]"
}

# Centre cluster, from the bottom: diode C, diode B, b0 A, b0 B, b0 C, diode A. Both unit
# centroids are within half a strip of the centre; the diode's A and B are joined by a metal2
# jumper on the right.
lassign [dict get $odd md] dA dB dC
lassign [dict get $odd b0] bA bB bC
set cluster [list $dC $dB $bA $bB $bC $dA]

# Each half from the centre outwards, groups spread by their fractions along it
foreach half {top bottom} {
    set order [lsort -real -index 0 [lsort -integer -index 1 $half_items($half)]]
    set strips($half) {}
    foreach entry $order { lappend strips($half) {*}[lindex $entry 2] }
    lappend strips($half) [list dummy$half dummy vss vss]
}

# Tap rows at item boundaries nearest to five equal groups
set n_half [expr {3 + [llength $strips(top)]}]
set n_all [expr {2 * $n_half}]
proc cut_near {target} {
    set best 0
    set best_err 1e9
    set count 3
    foreach entry [lsort -real -index 0 [lsort -integer -index 1 $::half_items(top)]] {
        incr count [llength [lindex $entry 2]]
        set err [expr {abs($count - $target)}]
        if {$err < $best_err} { set best $count; set best_err $err }
    }
    return $best
}
set cut1 [cut_near [expr {$n_all / 10.0}]]
set cut2 [cut_near [expr {3.0 * $n_all / 10.0}]]

# The whole block from the bottom, in five groups
set bottom_up [lreverse $strips(bottom)]
set top_up $strips(top)
set n_b [llength $bottom_up]
set g0 [lrange $bottom_up 0 [expr {$n_b - ($cut2 - 3) - 1}]]
set g1 [lrange $bottom_up [expr {$n_b - ($cut2 - 3)}] [expr {$n_b - ($cut1 - 3) - 1}]]
set g2 [concat [lrange $bottom_up [expr {$n_b - ($cut1 - 3)}] end] $cluster \
    [lrange $top_up 0 [expr {$cut1 - 3 - 1}]]]
set g3 [lrange $top_up [expr {$cut1 - 3}] [expr {$cut2 - 3 - 1}]]
set g4 [lrange $top_up [expr {$cut2 - 3}] end]
set block [list $g0 $g1 $g2 $g3 $g4]

# Vertical plan: the switches, then tap row, group, tap row, ... Each group's bands are
# contacted in a zone on the side away from its dummy, the centre group's on both sides, so
# that the block is its own mirror image about the centre.
set y [expr {$y_level0 + 0.6}]
set taps [list $y]
set y [expr {$y + $tap_h}]
set all {}
set group_extent {}
set zone_side {top top both bottom bottom}
foreach group $block side $zone_side {
    set first [lindex $group 0]
    if {[lindex $first 1] eq "dummy" || $side in {bottom both}} {
        set y [expr {$y + $zone}]
    } else {
        set y [expr {$y + $bare}]
    }
    set previous ""
    set lo ""
    foreach strip $group {
        if {$previous ne ""} {
            if {[lindex $strip 1] eq "dummy" || [lindex $previous 1] eq "dummy"} {
                set y [expr {$y + $dummy_gap}]
            } else {
                set y [expr {$y + $pitch - $W}]
            }
        }
        lappend all [concat $strip $y]
        if {[lindex $strip 1] ne "dummy"} {
            if {$lo eq ""} { set lo $y }
            set hi [expr {$y + $W}]
        }
        set y [expr {$y + $W}]
        set previous $strip
    }
    lappend group_extent [list $lo $hi $side]
    if {[lindex $previous 1] eq "dummy" || $side in {top both}} {
        set y [expr {$y + $zone}]
    } else {
        set y [expr {$y + $bare}]
    }
    lappend taps $y
    set y [expr {$y + $tap_h}]
}
set y_taptop $y

# Diffusion strips and their contacts
proc strip_right {kind} { return [expr {$kind == 4 ? $::gap_c : $::right_c}] }
set index 0
foreach s $all {
    lassign $s tag kind left right y
    set len [expr {$kind == 4 ? $short_len : $strip_len}]
    rect ndiff $xs $y [expr {$xs + $len}] [expr {$y + $W}]
    set row($tag) $index
    incr index
}

# Poly bands, one a group, with their contacts to metal1 and vbn on metal2 above each band
set vbn_pads {}
foreach extent $group_extent {
    lassign $extent lo hi side
    foreach bx $band_x {
        set x0 [expr {$xs + $bx}]
        set x1 [expr {$x0 + $GL}]
        set xc [expr {$x0 + $GL / 2.0}]
        set p0 [expr {$side in {bottom both} ? $lo - 0.65 : $lo - 0.13}]
        set p1 [expr {$side in {top both} ? $hi + 0.65 : $hi + 0.13}]
        rect poly $x0 $p0 $x1 $p1
        set pads {}
        if {$side in {top both}} { lappend pads [expr {$hi + 0.3}] }
        if {$side in {bottom both}} { lappend pads [expr {$lo - 0.47}] }
        foreach py $pads {
            pcontact [expr {$xc - 0.4}] [expr {$xc + 0.4}] $py 1
            via1 $xc [expr {$py + 0.085}]
            lappend vbn_pads [list $xc [expr {$py + 0.085}]]
        }
    }
}

# Dummies: gates on their own poly, contacted to the tap row beside them, ends on the tap row
foreach s $all {
    lassign $s tag kind left right y
    if {$kind ne "dummy"} continue
    if {$tag eq "dummybottom"} {
        set tap_li [expr {[lindex $taps 0] + 0.12}]
        set py [expr {$y - 0.47}]
        set p0 [expr {$y - 0.65}]
        set p1 [expr {$y + $W + 0.13}]
    } else {
        set tap_li [expr {[lindex $taps end] + 0.29}]
        set py [expr {$y + $W + 0.3}]
        set p0 [expr {$y - 0.13}]
        set p1 [expr {$y + $W + 0.65}]
    }
    foreach bx $band_x {
        set x0 [expr {$xs + $bx}]
        set xc [expr {$x0 + $GL / 2.0}]
        rect poly $x0 $p0 [expr {$x0 + $GL}] $p1
        pcontact [expr {$xc - 0.4}] [expr {$xc + 0.4}] $py 0
        rect li [expr {$xc - 0.48}] $py [expr {$xc + 0.48}] $tap_li
    }
    foreach cx [list $left_c $right_c] {
        set x [expr {$xs + $cx}]
        dcontact $x $y $W 0
        rect li [expr {$x - 0.085}] $y [expr {$x + 0.085}] $tap_li
    }
}

# Strip ends. Left ends go to the metal2 buses on the left or join a neighbour in li; right
# ends join a neighbour in li (metal1 when one of the two ends before band 5), or reach one
# further away through a metal2 jumper, or go to the vss bus on the right in metal1.
set bus_nets [dict keys $columns]
foreach s $all {
    lassign $s tag kind left right y
    if {$kind eq "dummy"} continue
    lappend ends(L,$left) [list $row($tag) $y [expr {$xs + $left_c}]]
    lappend ends(R,$right) [list $row($tag) $y [expr {$xs + [strip_right $kind]}]]
}
set column_span {}
foreach key [lsort [array names ends]] {
    lassign [split $key ,] side net
    set list [lsort -integer -index 0 $ends($key)]
    if {$side eq "L" && $net in $bus_nets} {
        set cx [dict get $columns $net]
        foreach e $list {
            lassign $e r y x
            dcontact $x $y $W 1
            set yc [expr {$y + $W / 2.0}]
            rect m1 $cx [expr {$yc - 0.15}] $x [expr {$yc + 0.15}]
            via1 $cx $yc
            dict lappend column_span $net $yc
        }
        continue
    }
    if {$side eq "R" && $net eq "vss"} {
        foreach e $list {
            lassign $e r y x
            dcontact $x $y $W 1
            set yc [expr {$y + $W / 2.0}]
            rect m1 $x [expr {$yc - 0.15}] [expr {$x_rbus + 0.2}] [expr {$yc + 0.15}]
        }
        continue
    }
    if {[llength $list] != 2} { error "ember_dac: net $net has [llength $list] ends on side $side" }
    lassign $list e0 e1
    lassign $e0 r0 y0 x0
    lassign $e1 r1 y1 x1
    if {$r1 - $r0 == 1 && $x0 == $x1} {
        dcontact $x0 $y0 $W 0
        dcontact $x1 $y1 $W 0
        rect li [expr {$x0 - 0.085}] $y0 [expr {$x0 + 0.085}] [expr {$y1 + $W}]
    } elseif {$r1 - $r0 == 1} {
        dcontact $x0 $y0 $W 1
        dcontact $x1 $y1 $W 1
        set xr [expr {max($x0, $x1)}]
        foreach e $list {
            lassign $e r yy xx
            set yc [expr {$yy + $W / 2.0}]
            rect m1 $xx [expr {$yc - 0.15}] $xr [expr {$yc + 0.15}]
        }
        rect m1 [expr {$xr - 0.115}] $y0 [expr {$xr + 0.115}] [expr {$y1 + $W}]
    } elseif {$side eq "R"} {
        foreach e $list {
            lassign $e r yy xx
            dcontact $xx $yy $W 1
            set yc [expr {$yy + $W / 2.0}]
            rect m1 $xx [expr {$yc - 0.15}] $x_jump [expr {$yc + 0.15}]
            via1 $x_jump $yc
        }
        rect m2 [expr {$x_jump - 0.16}] [expr {$y0 + $W / 2.0}] [expr {$x_jump + 0.16}] [expr {$y1 + $W / 2.0}]
    } else {
        error "ember_dac: left ends of $net are apart and it has no bus"
    }
}

# Tap rows across the whole cell, metal1 from the vss bus on the left to the one on the right
set x_vss [dict get $columns vss]
foreach ty $taps {
    taprow $x_tap0 $x_tap1 $ty [expr {$x_vss - 0.16}] [expr {$x_rbus + 0.2}]
    via1 $x_vss [expr {$ty + 0.205}]
    dict lappend column_span vss [expr {$ty + 0.205}]
}
rect m1 [expr {$x_rbus - 0.2}] [expr {[lindex $taps 0] + 0.06}] [expr {$x_rbus + 0.2}] [expr {[lindex $taps end] + 0.35}]

# Output switches, 1/1, in a row under the buses: each a vertical strip with ib at its
# bottom contact and its group's drain node at the top, the gate contacted on its left and
# taken up on a metal2 line that leaves at the top edge
set gate_lines {}
set k 0
foreach {name count} $groups {
    set x [expr {$sw_x0 + $k * $sw_pitch}]
    set gate [dict get $gates $name]
    set net [dict get $drains $name]
    set y $sw_y
    rect ndiff $x $y [expr {$x + 1.0}] [expr {$y + 1.62}]
    rect poly [expr {$x - 0.9}] [expr {$y + 0.31}] [expr {$x + 1.13}] [expr {$y + 1.31}]
    foreach cy [list [expr {$y + 0.06}] [expr {$y + 1.39}]] {
        rect ndc [expr {$x + 0.06}] $cy [expr {$x + 0.94}] [expr {$cy + 0.17}]
        rect li [expr {$x - 0.02}] $cy [expr {$x + 1.02}] [expr {$cy + 0.17}]
        rect mcon [expr {$x + 0.06}] $cy [expr {$x + 0.94}] [expr {$cy + 0.17}]
        rect m1 [expr {$x + 0.03}] [expr {$cy - 0.06}] [expr {$x + 0.97}] [expr {$cy + 0.23}]
    }
    rect pc [expr {$x - 0.75}] [expr {$y + 0.725}] [expr {$x - 0.58}] [expr {$y + 0.895}]
    rect li [expr {$x - 0.75}] [expr {$y + 0.645}] [expr {$x - 0.58}] [expr {$y + 0.975}]
    rect mcon [expr {$x - 0.75}] [expr {$y + 0.725}] [expr {$x - 0.58}] [expr {$y + 0.895}]
    set gx [expr {$x - 0.665}]
    set gy [expr {$y + 0.81}]
    via1 $gx $gy
    dict set gate_lines $gate $gx
    dict set gate_y $gate $gy
    # drain node: up to this switch's level, then right to its bus
    set level [expr {$y_level0 - 0.55 * $k}]
    set cx [dict get $columns $net]
    rect m1 [expr {$x + 0.35}] [expr {$y + 1.33}] [expr {$x + 0.65}] [expr {$level + 0.15}]
    rect m1 [expr {$x + 0.35}] [expr {$level - 0.15}] $cx [expr {$level + 0.15}]
    via1 $cx $level
    dict lappend column_span $net $level
    # ib: down to the line under the row
    rect m1 [expr {$x + 0.35}] $y_ibline [expr {$x + 0.65}] [expr {$y + 0.29}]
    incr k
}
set x_ib 0.5
rect m1 0.3 [expr {$y_ibline - 0.15}] [expr {$sw_x0 + ($n_sw - 1) * $sw_pitch + 0.65}] [expr {$y_ibline + 0.15}]
set y_ib $y_ibline

# Top: the strap from ibias to vbn, and vbn along the top to the right edge
set y_strap [expr {$y_taptop + 0.6}]
set y_vbn [expr {$y_strap + 0.165}]
set y_top [expr {$y_vbn + 1.2}]
set sx [expr {$xs + 0.2}]
rect poly $sx $y_strap [expr {$sx + 0.95}] [expr {$y_strap + 0.33}]
rect mrp1 [expr {$sx + 0.95}] $y_strap [expr {$sx + 1.95}] [expr {$y_strap + 0.33}]
rect poly [expr {$sx + 1.95}] $y_strap [expr {$sx + 2.9}] [expr {$y_strap + 0.33}]
pcontact [expr {$sx + 0.165}] [expr {$sx + 0.335}] [expr {$y_strap + 0.08}] 1
pcontact [expr {$sx + 2.565}] [expr {$sx + 2.735}] [expr {$y_strap + 0.08}] 1
set x_ibias [dict get $columns ibias]
rect m1 $x_ibias [expr {$y_vbn - 0.145}] [expr {$sx + 0.365}] [expr {$y_vbn + 0.145}]
via1 $x_ibias $y_vbn
via1 [expr {$sx + 2.65}] $y_vbn
rect m2 [expr {$sx + 2.49}] [expr {$y_vbn - 0.2}] $x_max [expr {$y_vbn + 0.2}]
foreach pad $vbn_pads {
    lassign $pad xc py
    dict lappend vbn_x $xc $py
}
dict for {xc ys} $vbn_x {
    rect m2 [expr {$xc - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {$xc + 0.2}] $y_vbn
}

# Buses on the left, each from its lowest to its highest join; ibias and the gate lines on
# to the top edge, vss down to the bottom edge
dict lappend column_span ibias $y_top
dict lappend column_span vss 0.16
dict for {net ys} $column_span {
    set cx [dict get $columns $net]
    rect m2 [expr {$cx - 0.16}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {$cx + 0.16}] \
        [expr {min([tcl::mathfunc::max {*}$ys] + 0.16, $y_top)}]
}
dict for {gate gx} $gate_lines {
    rect m2 [expr {$gx - 0.16}] [expr {[dict get $gate_y $gate] - 0.16}] [expr {$gx + 0.16}] $y_top
}

# ib out to the left edge
via1 $x_ib $y_ib
rect m2 0 [expr {$y_ib - 0.2}] [expr {$x_ib + 0.16}] [expr {$y_ib + 0.2}]

# Ports, in the schematic's order, each a metal2 pin on its edge
set pins [list \
    vdd [list [expr {[dict get $gate_lines vdd] - 0.2}] [expr {$y_top - 0.5}] [expr {[dict get $gate_lines vdd] + 0.2}] $y_top] \
    vss [list [expr {$x_vss - 0.2}] 0 [expr {$x_vss + 0.2}] 0.5] \
    ibias [list [expr {$x_ibias - 0.2}] [expr {$y_top - 0.5}] [expr {$x_ibias + 0.2}] $y_top]]
foreach t {t0 t1 t2 t3} {
    set gx [dict get $gate_lines $t]
    lappend pins $t [list [expr {$gx - 0.2}] [expr {$y_top - 0.5}] [expr {$gx + 0.2}] $y_top]
}
lappend pins ib [list 0 [expr {$y_ib - 0.2}] 0.5 [expr {$y_ib + 0.2}]]
lappend pins vbn [list [expr {$x_max - 0.5}] [expr {$y_vbn - 0.2}] $x_max [expr {$y_vbn + 0.2}]]
set number 1
foreach {name area} $pins {
    lassign $area x0 y0 x1 y1
    rect m2 $x0 $y0 $x1 $y1
    port_label $name metal2 $number $x0 $y0 $x1 $y1
    puts [format "ember_dac pin %-5s centre %.3f %.3f" $name [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    incr number
}

# Report: the strip order from the bottom, the groups and each group's centroid against the
# block's centre, weighted by devices
set centre [expr {([lindex $all 0 4] + [lindex $all end 4] + $W) / 2.0}]
set line {}
set dev {}
set moment {}
foreach s $all {
    lassign $s tag kind left right y
    set g [expr {[regexp {^m(d|base|b[0-3])} $tag -> g] ? $g : "dummy"}]
    if {[string match md5* $tag]} { set g d }
    lappend line $tag
    if {$g ne "dummy"} {
        set n [expr {$kind == 4 ? 4 : 5}]
        dict incr dev $g $n
        set mom [expr {[dict exists $moment $g] ? [dict get $moment $g] : 0.0}]
        dict set moment $g [expr {$mom + $n * ($y + $W / 2.0 - $centre)}]
    }
}
puts "ember_dac strips from the bottom ([llength $all]): $line"
puts "ember_dac groups: [lmap g $block {llength $g}] strips; tap rows at [lmap t $taps {format %.2f $t}]"
dict for {g n} $dev {
    puts [format "ember_dac centroid %-5s %3d devices, %+.3f um from the centre" $g $n [expr {[dict get $moment $g] / $n}]]
}

# Checks, then save
select top cell
box values 0 0 0 0
puts [format "ember_dac: bounding box %.3f x %.3f um" $x_max $y_top]
drc on
drc check
drc catchup
puts "ember_dac: [drc list count total] Magic DRC errors"
save ember_dac
gds write ../gds/ember_dac.gds
quit -noprompt
