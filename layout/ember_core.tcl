# ember_core: OTA over the capacitor array, feedback cells in the channel between them

cellname rename (UNNAMED) ember_core
drc off
snap internal

source [file join [file dirname [info script]] draw.tcl]

# An m2 pin on a leaf's side: out by the stub length, then an m2 run to the track at track_y.
# Of two pins on one side, the higher takes the longer stub, so that neither run crosses the
# other's stub.
proc to_track {instance name side track_y {stub 1.5}} {
    lassign [pin $instance $name] px py
    switch $side {
        left   { set rx [expr {$px - $stub}]; hwire m2 $py $px $rx 0.4 }
        right  { set rx [expr {$px + $stub}]; hwire m2 $py $px $rx 0.4 }
        default { set rx $px }
    }
    vwire m2 $rx $py $track_y 0.6
    via23 $rx $track_y
    return $rx
}

# Floorplan
# The array's top edge carries xp, xn, vcm and out, and the OTA sits over it upside down so
# that its pins face the array. The feedback networks and their gate drives sit in a row in
# the channel between, with the tracks below them for the signal nets and the switch gates,
# and above them for the controls and vdd.
place ember_caps caps 0 0
set caps_top [lindex $leaf(caps) 4]
set caps_right [expr {[lindex [box values] 2] * 0.005}]

set ota_x 0.0
set ota_y [expr {$caps_top + 60.65}]
set cell_y [expr {$caps_top + 32.65}]
foreach {name offset} {xp 4.65 xn 10.65 vcm 16.65 out 22.65 vss 26.65 swp 29.15 swn 29.15
                       settle 48.65 vdd 52.65 ib 56.65} {
    set track($name) [expr {$caps_top + $offset}]
}
set spine_vss [expr {$caps_right + 3.5}]
set spine_vdd -3.0
place ember_ota ota $ota_x $ota_y v
place ember_settle settlep 50.0 $cell_y
place ember_pseudo pseudop 66.0 $cell_y
place ember_settle settlen 112.0 $cell_y
place ember_pseudo pseudon 128.0 $cell_y

# xp and xn
# Each array plate rises on m4 to its own track, the OTA's input drops on m2 to it, and the
# feedback network's a pin drops beside them. Both nets stay left of out and clear of it.
foreach {net ota_pin network} {xp inp pseudop xn inn pseudon} {
    lassign [pin caps $net] x
    vwire m4 $x $caps_top $track($net) 1.2
    via34 $x $track($net)
    set ends [list $x]
    lassign [pin ota $ota_pin] x y
    vwire m2 $x $y $track($net) 0.5
    via23 $x $track($net)
    lappend ends $x
    lappend ends [to_track $network a right $track($net)]
    hwire m3 $track($net) [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
}

# vcm and out, the driven ends
lassign [pin caps vcm] x
vwire m3 $x $caps_top $track(vcm) 1.0
set vcm_ends [list $x]
lappend vcm_ends [to_track pseudop b left $track(vcm)]
hwire m3 $track(vcm) [tcl::mathfunc::min {*}$vcm_ends] [tcl::mathfunc::max {*}$vcm_ends]

lassign [pin caps out] x
vwire m4 $x $caps_top $track(out) 1.2
via34 $x $track(out)
set out_ends [list $x]
lassign [pin ota out] x y
vwire m2 $x $y $track(out) 0.5
via23 $x $track(out)
lappend out_ends $x
lappend out_ends [to_track pseudon b left $track(out)]
hwire m3 $track(out) [tcl::mathfunc::min {*}$out_ends] [tcl::mathfunc::max {*}$out_ends]

# Middle wells, brought out for ember_wells
foreach {instance net} {pseudop wellp pseudon welln} {
    lassign [pin $instance well] x y
    vwire m2 $x $y [expr {$y + 2.0}] 0.4
    set well_label($net) [list [expr {$x - 0.2}] [expr {$y + 1.6}] [expr {$x + 0.2}] [expr {$y + 2.2}]]
}

# Switch gates, each drive to its own network
foreach {drive network track_name} {settlep pseudop swp settlen pseudon swn} {
    set ends [list [to_track $drive sw right $track($track_name)]]
    lappend ends [to_track $network sw bottom $track($track_name)]
    hwire m3 $track($track_name) [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
}

# Controls: settle to both drives, ib to the OTA
set settle_ends [list 20.0]
foreach instance {settlep settlen} {
    lappend settle_ends [to_track $instance settle left $track(settle) 1.5]
}
hwire m3 $track(settle) [tcl::mathfunc::min {*}$settle_ends] [tcl::mathfunc::max {*}$settle_ends]

lassign [pin ota ib] x y
vwire m2 $x $y $track(ib) 0.5
via23 $x $track(ib)
hwire m3 $track(ib) 20.0 $x

# A drive's met1 rail, out past its left edge and down or up on m2 to a track
proc rail_to_track {instance name track_y} {
    lassign [dict get $::ports($instance) $name] layer x1 y1 x2 y2
    lassign $::leaf($instance) cell x y
    set left [expr {$x + $x1}]
    set ya [expr {$y + $y1}]
    set yb [expr {$y + $y2}]
    set yc [expr {($ya + $yb) / 2.0}]
    set rx [expr {$left - 3.5}]
    rect m1 [expr {$rx - 0.4}] $ya [expr {$left + 0.3}] $yb
    via12 $rx $yc
    vwire m2 $rx $yc $track_y 0.6
    via23 $rx $track_y
    return $rx
}

# vdd: the OTA's rail, out past its left edge and down to the gate drives
lassign [pin ota vdd] x vdd_y
lassign [dict get $ports(ota) vdd] layer x1 y1 x2 y2
set rail [expr {($y2 - $y1) / 2.0}]
rect m1 [expr {$spine_vdd - 0.5}] [expr {$vdd_y - $rail}] [expr {$ota_x + 0.5}] [expr {$vdd_y + $rail}]
via12 $spine_vdd $vdd_y
vwire m2 $spine_vdd $vdd_y $track(vdd) 1.0
via23 $spine_vdd $track(vdd)
set vdd_ends [list $spine_vdd]
foreach instance {settlep settlen} {
    lappend vdd_ends [rail_to_track $instance vdd $track(vdd)]
}
hwire m3 $track(vdd) [tcl::mathfunc::min {*}$vdd_ends] [tcl::mathfunc::max {*}$vdd_ends]

# vss: one spine on the right joins the array's bus, the feedback cells and the OTA's rail
# The array's vss leaves at its bottom edge, so the spine runs the full height on m3, clear
# of every track, which all end left of it.
lassign [dict get $ports(caps) vss] layer x1 y1 x2 y2
rect m3 $x1 -4.0 $x2 0.5
hwire m3 -3.0 $x1 $spine_vss 2.0
vwire m3 $spine_vss -3.0 [expr {$ota_y + 97.4 + 2.0}] 2.0
set vss_ends [list $spine_vss]
foreach instance {pseudop pseudon} {
    lappend vss_ends [to_track $instance vss bottom $track(vss)]
}
foreach instance {settlep settlen} {
    lappend vss_ends [rail_to_track $instance vss $track(vss)]
}
hwire m3 $track(vss) [tcl::mathfunc::min {*}$vss_ends] $spine_vss
lassign [pin ota vss] x vss_y
lassign [dict get $ports(ota) vss] layer x1 y1 x2 y2
set rail [expr {($y2 - $y1) / 2.0}]
set ota_right [expr {$ota_x + $x2}]
rect m1 [expr {$ota_right - 0.5}] [expr {$vss_y - $rail}] [expr {$ota_right + 4.0}] [expr {$vss_y + $rail}]
via12 [expr {$ota_right + 3.0}] $vss_y
via23 [expr {$ota_right + 3.0}] $vss_y
hwire m3 $vss_y [expr {$ota_right + 3.0}] $spine_vss 1.2

# Ports, in the schematic's order
# The electrode and coarse-trim pins are the array's own at its bottom edge, repainted here
# so that the labels sit in this cell.
port_label vdd metal1 1 [expr {$spine_vdd - 0.5}] [expr {$vdd_y - 0.3}] [expr {$spine_vdd + 0.3}] [expr {$vdd_y + 0.3}]
port_label vss metal3 2 [expr {$spine_vss - 1.0}] -3.0 [expr {$spine_vss + 1.0}] -2.0
foreach {name index} {inp 3 inn 4} {
    lassign [leaf_port caps $name] layer x1 y1 x2 y2
    rect m3 $x1 $y1 $x2 $y2
    port_label $name metal3 $index $x1 $y1 $x2 $y2
}
set index 5
foreach net {xp xn out vcm} {
    lassign [pin caps $net] x
    port_label $net metal3 $index [expr {$x - 0.4}] [expr {$track($net) - 0.4}] [expr {$x + 0.4}] [expr {$track($net) + 0.4}]
    incr index
}
port_label ib metal3 9 19.6 [expr {$track(ib) - 0.4}] 20.4 [expr {$track(ib) + 0.4}]
port_label settle metal3 10 19.6 [expr {$track(settle) - 0.4}] 20.4 [expr {$track(settle) + 0.4}]
foreach {name index} {c0 11 c1 12} {
    lassign [leaf_port caps $name] layer x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 $y2
    port_label $name metal1 $index $x1 $y1 $x2 $y2
}
port_label wellp metal2 13 {*}$well_label(wellp)
port_label welln metal2 14 {*}$well_label(welln)

# Check and write
select top cell
puts "ember_core bbox [box values]"
drc on
drc check
drc catchup
puts "ember_core drc [drc list count total]"
writeall force
gds write ../gds/ember_core.gds
quit -noprompt
