# ember_chan: the drawn core with the bias DAC and the reference in its top-right corner

cellname rename (UNNAMED) ember_chan
drc off
snap internal

source [file join [file dirname [info script]] draw.tcl]

# A leaf with its origin at x y, so that its port labels add to the position as they are
proc place_origin {cell instance x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $instance
    set bbox [box values]
    set ::leaf($instance) [list $cell $x $y "" [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]]
    set ::ports($instance) [read_ports $cell]
}

# A leaf with the lower-left corner of its bounding box at x y
proc place_corner {cell instance x y} {
    place_origin $cell $instance 0 0
    lassign [box values] llx lly
    select cell $instance
    delete
    place_origin $cell $instance [expr {$x - $llx * 0.005}] [expr {$y - $lly * 0.005}]
}

# Floorplan
# The core keeps its own coordinates. Its top-right corner is free between the OTA's right
# edge and the vss spine, above the core's vss track and below its top vss rail, and the DAC
# and the reference sit there side by side, the DAC next to the OTA's bias input.
place_origin ember_core core 0 0
place_corner ember_dac dac 162.0 299.0
place_corner ember_cmref cmref 305.0 299.0

set edge_left -3.5
set edge_bottom -4.0
set edge_top 430.4
set edge_right 440.0
set core_vss_track 296.0
set vdd_track 428.6
set spine_vss 439.0

# Corner routes
# Every leaf pin is metal2 on the leaf's edge. Runs inside the corner are metal2, and the
# tracks that join them are metal3, so no run touches the core's metal3 tracks and rails
# that it crosses.
proc stub_via {instance name x_end} {
    lassign [pin $instance $name] x y
    hwire m2 $y $x $x_end 0.4
    via23 $x_end $y
    return $y
}

# ib, from the DAC's left edge to the OTA's bias track
lassign [pin core ib] ib_label_x ib_y
set y [stub_via dac ib 160.5]
vwire m3 160.5 $y $ib_y 0.6
hwire m3 $ib_y $ib_label_x 160.5 0.8

# vbn, from the DAC to the reference's tail
set ya [stub_via dac vbn 303.5]
set yb [stub_via cmref vbn 303.5]
vwire m3 303.5 $ya $yb 0.6

# vcm, from the reference down to the core's vcm track
lassign [pin core vcm] vcm_label_x vcm_y
lassign [pin cmref vcm] x y
vwire m2 $x $y $vcm_y 0.6
via23 $x $vcm_y
hwire m3 $vcm_y $vcm_label_x $x 0.8

# vss, each leaf down to the core's vss track
foreach instance {dac cmref} {
    lassign [pin $instance vss] x y
    vwire m2 $x $y $core_vss_track 0.6
    via23 $x $core_vss_track
}

# vdd, the OTA's metal1 rail out past its right edge and up to a track over the corner
lassign [dict get $ports(core) vdd] layer x1 y1 x2 y2
set ota_vdd_y [expr {($y1 + $y2) / 2.0}]
set vdd_x 157.5
rect m1 155.5 [expr {$ota_vdd_y - 0.8}] [expr {$vdd_x + 0.4}] [expr {$ota_vdd_y + 0.8}]
via12 $vdd_x $ota_vdd_y
vwire m2 $vdd_x $ota_vdd_y $vdd_track 0.6
via23 $vdd_x $vdd_track
set vdd_ends [list $vdd_x]
foreach instance {dac cmref} {
    lassign [pin $instance vdd] x y
    vwire m2 $x $y $vdd_track 0.6
    via23 $x $vdd_track
    lappend vdd_ends $x
}
hwire m3 $vdd_track [tcl::mathfunc::min {*}$vdd_ends] [tcl::mathfunc::max {*}$vdd_ends] 0.8

# Pins on the macro's edges
# Ports in the schematic's order. The bench current and the fine code leave the DAC at the
# top edge; the electrodes and the coarse code leave the array at the bottom; the probes, vcm,
# settle and the wells go to the left edge on metal3 lanes of their own; out leaves on metal4
# across the vss spine, so that it never crosses xp or xn.
proc edge_pin {name layer index x1 y1 x2 y2} {
    rect [string map {metal m} $layer] $x1 $y1 $x2 $y2
    port_label $name $layer $index $x1 $y1 $x2 $y2
}

lassign [dict get $ports(core) vdd] layer x1 y1 x2 y2
edge_pin vdd metal1 1 $edge_left $y1 [expr {$edge_left + 0.8}] $y2
edge_pin vss metal3 2 [expr {$spine_vss - 1.0}] [expr {$edge_top - 0.8}] [expr {$spine_vss + 1.0}] $edge_top

foreach {name index} {inp 3 inn 4} {
    lassign [leaf_port core $name] layer x1 y1 x2 y2
    rect m3 $x1 $edge_bottom $x2 $y2
    edge_pin $name metal3 $index $x1 $edge_bottom $x2 [expr {$edge_bottom + 0.8}]
}

lassign [pin core out] x out_y
via34 $x $out_y
hwire m4 $out_y $x [expr {$edge_right - 0.4}] 0.8
edge_pin out metal4 5 [expr {$edge_right - 0.8}] [expr {$out_y - 0.4}] $edge_right [expr {$out_y + 0.4}]

set index 6
foreach name {ibias t0 t1 t2 t3} {
    lassign [pin dac $name] x y
    vwire m2 $x $y [expr {$edge_top - 0.2}] 0.4
    edge_pin $name metal2 $index [expr {$x - 0.2}] [expr {$edge_top - 0.8}] [expr {$x + 0.2}] $edge_top
    incr index
}

foreach {name index} {c0 11 c1 12} {
    lassign [leaf_port core $name] layer x1 y1 x2 y2
    rect m1 $x1 $edge_bottom $x2 $y2
    edge_pin $name metal1 $index $x1 $edge_bottom $x2 [expr {$edge_bottom + 0.8}]
}

foreach {name index} {settle 13 vcm 14 xp 15 xn 16} {
    lassign [pin core $name] x y
    hwire m3 $y [expr {$edge_left + 0.4}] $x 0.8
    edge_pin $name metal3 $index $edge_left [expr {$y - 0.4}] [expr {$edge_left + 0.8}] [expr {$y + 0.4}]
}

# The wells rise from their stubs to lanes between the feedback cells and the settle track.
foreach {name index lane} {wellp 17 310.5 welln 18 313.0} {
    lassign [pin core $name] x y
    vwire m2 $x $y $lane 0.4
    via23 $x $lane
    hwire m3 $lane [expr {$edge_left + 0.3}] $x 0.6
    edge_pin $name metal3 $index $edge_left [expr {$lane - 0.3}] [expr {$edge_left + 0.8}] [expr {$lane + 0.3}]
}

# Check and write
select top cell
puts "ember_chan bbox [box values]"
drc on
drc check
drc catchup
puts "ember_chan drc [drc list count total]"
writeall force
gds write ../gds/ember_chan.gds
quit -noprompt
