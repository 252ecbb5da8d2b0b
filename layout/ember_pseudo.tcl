# EMBER-SCALP pseudoresistor, a series pair of diode-connected pfets in two n-wells

drc off
snap internal
cellname rename (UNNAMED) ember_pseudo
load ember_pseudo
box values 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# Contact column on a diffusion strip from x to x + width, 0.055 um from the gate on its
# left or right side
proc contact_x {x width side} {
    if {$side eq "right"} {
        return [expr {$x + $width - 0.225}]
    }
    return [expr {$x + 0.055}]
}

proc strip_contact {x width side y0 y1} {
    set cx [contact_x $x $width $side]
    rect pdc $cx [expr {$y0 + 0.06}] [expr {$cx + 0.17}] [expr {$y1 - 0.06}]
    return $cx
}

set gate 1.0
set inner 0.28
set outer 0.29
# A strip butted to its well tap keeps the tap 0.30 um from the gate (poly.6), and the
# tap's contact 0.17 um from the strip's (licon.2).
set butted 0.30
set tap 0.325

# Rows, bottom up: vss tap, then the b well and the middle well side by side
set ay0 2.0
set ay1 [expr {$ay0 + 1.0}]
set top [expr {$ay1 + 1.2}]

# R2 in the b well: b | R2 | well | dummy | b, with a tap on b butted to the right b strip
# R2's well strip would leak to b through 1 um of field edge at an open end, in parallel
# with R2. The dummy gate on sw, off while the switch is open, makes it an inner strip
# with only its two ends on field.
set xb0 0.6
set xb_gate [expr {$xb0 + $outer}]
set xb_well [expr {$xb_gate + $gate}]
set xb_dummy [expr {$xb_well + $inner}]
set xb_b [expr {$xb_dummy + 0.15}]
set xb_tap [expr {$xb_b + $butted}]
set xb1 [expr {$xb_tap + $tap}]

# R2's well strip reaches the node on li, which runs down past the dummy's pad and across
# to the middle well's left tap.
set route_y0 [expr {$ay0 - 1.05}]
set route_y1 [expr {$ay0 - 0.88}]
rect li [expr {$xb0 + 0.065}] [expr {$ay0 - 0.02}] [expr {$xb0 + 0.235}] [expr {$ay1 + 0.60}]
rect li [expr {$xb_well + 0.055}] $route_y0 [expr {$xb_well + 0.225}] [expr {$ay1 + 0.41}]
rect li [expr {$xb_gate + 0.69}] [expr {$ay1 + 0.24}] [expr {$xb_well + 0.225}] [expr {$ay1 + 0.41}]
rect li [expr {$xb_b + 0.055}] [expr {$ay0 - 0.02}] [expr {$xb1 - 0.06}] [expr {$ay1 + 0.60}]
rect li [expr {$xb_dummy + 0.12}] [expr {$ay0 - 0.68}] [expr {$xb_dummy + 0.29}] [expr {$ay0 - 0.35}]

rect pdiff $xb0 $ay0 $xb_tap $ay1
rect pfet $xb_gate $ay0 $xb_well $ay1
rect pfet $xb_dummy $ay0 $xb_b $ay1
strip_contact $xb0 $outer right $ay0 $ay1
strip_contact $xb_well $inner left $ay0 $ay1
strip_contact $xb_b $butted left $ay0 $ay1
rect nsd $xb_tap $ay0 $xb1 $ay1
rect nsc [expr {$xb1 - 0.23}] [expr {$ay0 + 0.12}] [expr {$xb1 - 0.06}] [expr {$ay1 - 0.12}]
rect nwell [expr {$xb0 - 0.18}] [expr {$ay0 - 0.18}] [expr {$xb1 + 0.18}] [expr {$ay1 + 0.18}]

# R2's gate contact on its own head, joined to the well strip
rect poly $xb_gate [expr {$ay0 - 0.13}] $xb_well $ay0
rect poly $xb_gate $ay1 $xb_well [expr {$ay1 + 0.49}]
rect pc [expr {$xb_well - 0.23}] [expr {$ay1 + 0.24}] [expr {$xb_well - 0.06}] [expr {$ay1 + 0.41}]

# Dummy gate, its pad below the b strip
rect poly $xb_dummy [expr {$ay0 - 0.35}] $xb_b [expr {$ay1 + 0.13}]
rect poly $xb_dummy [expr {$ay0 - 0.68}] [expr {$xb_dummy + 0.34}] [expr {$ay0 - 0.35}]
rect pc [expr {$xb_dummy + 0.12}] [expr {$ay0 - 0.60}] [expr {$xb_dummy + 0.29}] [expr {$ay0 - 0.43}]
rect mcon [expr {$xb_dummy + 0.12}] [expr {$ay0 - 0.60}] [expr {$xb_dummy + 0.29}] [expr {$ay0 - 0.43}]

# Middle well: well | dummy | b | Xs | a | R1 | well, with taps butted to both well strips
# a's strip is 0.28 um long with only its two ends on field, and the switch shares it
# to avoid more field edge on a. The dummy, on sw like the switch, does the same for the
# b strip.
set xa0 [expr {$xb1 + 0.18 + 1.27 + 0.18}]
set xa_well_left [expr {$xa0 + $tap}]
set xa_dummy [expr {$xa_well_left + $butted}]
set xa_b [expr {$xa_dummy + 0.15}]
set xa_sw [expr {$xa_b + $inner}]
set xa_a [expr {$xa_sw + 0.15}]
set xa_gate [expr {$xa_a + $inner}]
set xa_well [expr {$xa_gate + $gate}]
set xa_tap [expr {$xa_well + $butted}]
set xa1 [expr {$xa_tap + $tap}]
set width_cell [expr {$xa1 + 0.6}]

rect li [expr {$xa0 + 0.06}] $route_y0 [expr {$xa_dummy - 0.055}] [expr {$ay1 + 0.02}]
rect li [expr {$xb_well + 0.055}] $route_y0 [expr {$xa0 + 0.23}] $route_y1
rect li [expr {$xa_b + 0.055}] [expr {$ay0 - 0.02}] [expr {$xa_b + 0.225}] [expr {$ay1 + 0.60}]
rect li [expr {$xa_b + 0.055}] [expr {$ay0 - 0.68}] [expr {$xa_b + 0.225}] [expr {$ay0 - 0.35}]
rect li [expr {$xa_a + 0.055}] [expr {$ay0 - 0.02}] [expr {$xa_a + 0.225}] [expr {$ay1 + 0.41}]
rect li [expr {$xa_a + 0.055}] [expr {$ay1 + 0.24}] [expr {$xa_gate + 0.31}] [expr {$ay1 + 0.41}]
rect li [expr {$xa_well + 0.055}] [expr {$ay0 - 0.02}] [expr {$xa1 - 0.06}] [expr {$ay1 + 0.02}]

rect nsd $xa0 $ay0 $xa_well_left $ay1
rect nsc [expr {$xa0 + 0.06}] [expr {$ay0 + 0.12}] [expr {$xa0 + 0.23}] [expr {$ay1 - 0.12}]
rect pdiff $xa_well_left $ay0 $xa_tap $ay1
rect pfet $xa_dummy $ay0 $xa_b $ay1
rect pfet $xa_sw $ay0 $xa_a $ay1
rect pfet $xa_gate $ay0 $xa_well $ay1
strip_contact $xa_well_left $butted right $ay0 $ay1
strip_contact $xa_b $inner left $ay0 $ay1
strip_contact $xa_a $inner left $ay0 $ay1
strip_contact $xa_well $butted left $ay0 $ay1
rect nsd $xa_tap $ay0 $xa1 $ay1
rect nsc [expr {$xa1 - 0.23}] [expr {$ay0 + 0.12}] [expr {$xa1 - 0.06}] [expr {$ay1 - 0.12}]
set well_box [list [expr {$xa0 - 0.18}] [expr {$ay0 - 0.18}] [expr {$xa1 + 0.18}] [expr {$ay1 + 0.18}]]
rect nwell {*}$well_box

# Its area and perimeter go to ember_wells, since Magic extracts no well junction.
lassign $well_box x1 y1 x2 y2
puts [format "ember_pseudo middle nwell: area %.4f um2, perimeter %.3f um" \
    [expr {($x2 - $x1) * ($y2 - $y1)}] [expr {2 * ($x2 - $x1 + $y2 - $y1)}]]

# R1's gate contact on its own head, joined to a
rect poly $xa_gate [expr {$ay0 - 0.13}] $xa_well $ay0
rect poly $xa_gate $ay1 $xa_well [expr {$ay1 + 0.49}]
rect pc [expr {$xa_gate + 0.06}] [expr {$ay1 + 0.24}] [expr {$xa_gate + 0.23}] [expr {$ay1 + 0.41}]

# Switch and dummy gates, joined below the b strip for their contact
rect poly $xa_dummy [expr {$ay0 - 0.68}] $xa_b [expr {$ay1 + 0.13}]
rect poly $xa_sw [expr {$ay0 - 0.68}] $xa_a [expr {$ay1 + 0.13}]
rect poly $xa_b [expr {$ay0 - 0.68}] $xa_sw [expr {$ay0 - 0.1}]
rect pc [expr {$xa_b + 0.055}] [expr {$ay0 - 0.60}] [expr {$xa_b + 0.225}] [expr {$ay0 - 0.43}]
rect mcon [expr {$xa_b + 0.055}] [expr {$ay0 - 0.60}] [expr {$xa_b + 0.225}] [expr {$ay0 - 0.43}]

# sw: both gate contacts on one met1 bar, then down to the bottom edge on met2
rect m1 [expr {$xb_dummy + 0.06}] [expr {$ay0 - 0.66}] [expr {$xa_b + 0.285}] [expr {$ay0 - 0.37}]
rect m1 [expr {$xa_b - 0.005}] [expr {$ay0 - 0.98}] [expr {$xa_b + 0.285}] [expr {$ay0 - 0.37}]
rect via1 [expr {$xa_b + 0.01}] [expr {$ay0 - 0.95}] [expr {$xa_b + 0.27}] [expr {$ay0 - 0.69}]
set sw_x0 [expr {$xa_b - 0.04}]
set sw_x1 [expr {$xa_b + 0.32}]
rect m2 $sw_x0 0 $sw_x1 [expr {$ay0 - 0.64}]

# a: from R1's gate contact out to the right edge on met2
rect mcon [expr {$xa_gate + 0.06}] [expr {$ay1 + 0.24}] [expr {$xa_gate + 0.23}] [expr {$ay1 + 0.41}]
rect m1 $xa_gate [expr {$ay1 + 0.18}] [expr {$xa_gate + 0.64}] [expr {$ay1 + 0.49}]
rect via1 [expr {$xa_gate + 0.33}] [expr {$ay1 + 0.205}] [expr {$xa_gate + 0.59}] [expr {$ay1 + 0.465}]
rect m2 [expr {$xa_gate + 0.28}] [expr {$ay1 + 0.155}] $width_cell [expr {$ay1 + 0.515}]

# b: the three b strips joined on met1, then out to the left edge on met2
foreach xs [list [expr {$xb0 + 0.065}] [expr {$xb_b + 0.055}] [expr {$xa_b + 0.055}]] {
    rect mcon $xs [expr {$ay1 + 0.38}] [expr {$xs + 0.17}] [expr {$ay1 + 0.55}]
}
rect m1 [expr {$xb0 + 0.005}] [expr {$ay1 + 0.32}] [expr {$xa_b + 0.285}] [expr {$ay1 + 0.61}]
rect via1 [expr {$xb0 + 0.3}] [expr {$ay1 + 0.335}] [expr {$xb0 + 0.56}] [expr {$ay1 + 0.595}]
set b_y0 [expr {$ay1 + 0.285}]
set b_y1 [expr {$ay1 + 0.645}]
rect m2 0 $b_y0 [expr {$xb0 + 0.61}] $b_y1

# well: the right well strip and tap up to the top edge
set xw [expr {$xa_well + 0.225}]
rect mcon $xw [expr {$ay0 + 0.41}] [expr {$xw + 0.17}] [expr {$ay0 + 0.58}]
rect m1 [expr {$xw - 0.06}] [expr {$ay0 + 0.35}] [expr {$xw + 0.23}] $top
rect via1 [expr {$xw - 0.045}] [expr {$top - 0.31}] [expr {$xw + 0.215}] [expr {$top - 0.05}]
set well_x0 [expr {$xw - 0.095}]
set well_x1 [expr {$xw + 0.265}]
rect m2 $well_x0 [expr {$top - 0.36}] $well_x1 $top

# The left well strip and its tap join the node on met2 along the top edge, over the b and
# sw bars; LVS does not take the n-well as a conductor.
set xl [expr {$xa0 + 0.235}]
rect mcon $xl [expr {$ay0 + 0.41}] [expr {$xl + 0.17}] [expr {$ay0 + 0.58}]
rect m1 [expr {$xl - 0.06}] [expr {$ay0 + 0.20}] [expr {$xl + 0.23}] [expr {$ay0 + 0.79}]
rect via1 [expr {$xl - 0.045}] [expr {$ay0 + 0.235}] [expr {$xl + 0.215}] [expr {$ay0 + 0.495}]
rect m2 [expr {$xl - 0.095}] [expr {$ay0 + 0.185}] [expr {$xl + 0.265}] $top
rect m2 [expr {$xl - 0.095}] [expr {$top - 0.36}] $well_x1 $top

# vss: substrate tap along the bottom, out to the bottom edge on met2
set xv [expr {$xa1 - 0.6}]
rect li [expr {$xb0 - 0.02}] 0.34 [expr {$xa1 + 0.02}] 0.67
rect psd $xb0 0.3 $xa1 0.71
rect psc [expr {$xb0 + 0.2}] 0.42 [expr {$xa1 - 0.2}] 0.59
rect mcon $xv 0.42 [expr {$xv + 0.17}] 0.59
rect m1 [expr {$xv - 0.1}] 0.33 [expr {$xv + 0.5}] 0.68
rect via1 [expr {$xv + 0.15}] 0.37 [expr {$xv + 0.41}] 0.63
set vss_x0 [expr {$xv + 0.05}]
set vss_x1 [expr {$xv + 0.51}]
rect m2 $vss_x0 0 $vss_x1 0.7

# Ports on met2 at the boundary
port_label a m2 1 [expr {$width_cell - 0.2}] [expr {$ay1 + 0.155}] $width_cell [expr {$ay1 + 0.515}]
port_label b m2 2 0 $b_y0 0.2 $b_y1
port_label well m2 3 $well_x0 [expr {$top - 0.2}] $well_x1 $top
port_label sw m2 4 $sw_x0 0 $sw_x1 0.2
port_label vss m2 5 $vss_x0 0 $vss_x1 0.2

select top cell
puts "ember_pseudo bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
drc on
drc style drc(full)
drc check
drc catchup
puts "ember_pseudo drc: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes]"
    foreach b [lrange $boxes 0 3] { puts "    [lmap v $b {expr {$v * 0.005}}]" }
}

writeall force
gds write ../gds/ember_pseudo.gds
quit -noprompt
