# ember_cmref: divider, follower and decoupling MIM; run from build/layout (make layout-cmref)

drc off
snap internal
cellname rename (UNNAMED) ember_cmref
load ember_cmref
box values 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] devices.tcl]

# Horizontal track on m2, 0.3 wide
proc track {y x0 x1} {
    rect m2 [expr {min($x0, $x1) - 0.16}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.16}] [expr {$y + 0.15}]
}

# A device row's contacts and gate pads, each taken up on metal1 to its net's track and
# joined there. nets gives the contact columns' nets, gate_nets the gates' nets, and the
# pads sit 0.3 um above the row. Returns the x of every connection, by net.
proc connect_row {centres gates y w nets gate_nets tracks} {
    set top [expr {$y + $w}]
    set bar [expr {$top + 0.3}]
    gatepoly $gates [list [list [expr {$y - 0.15}] $y] [list $top $bar]]
    set reach {}
    foreach x $centres net $nets {
        set track_y [dict get $tracks $net]
        stretch $x $top $track_y
        via1 $x $track_y
        dict lappend reach $net $x
    }
    foreach gate $gates net $gate_nets {
        lassign $gate x0 x1
        set mid [expr {($x0 + $x1) / 2.0}]
        polybar $x0 $x1 $bar [expr {$mid - 0.5}] [expr {$mid + 0.5}]
        set track_y [dict get $tracks $net]
        stretch $mid [expr {$bar + 0.02}] $track_y
        via1 $mid $track_y
        dict lappend reach $net $mid
    }
    return $reach
}

# Floorplan
set width 129.0
set height 110.0
set x_vdd 46.0
set x_vref 46.8
set x_tail 49.3
set x_dev 50.0
set x_vcm_pin 95.75
set x_dl 88.0
set x_vcm 117.2
set y_vbn 2.6

# vss rail along the bottom edge, with its p-tap
rect m1 0 0 $width 1.6
tap p 0.5 [expr {$width - 0.5}] 0.5

# Divider
# 44 strips of 0.35 x 87.84 um between 2.16 um heads, which Magic extracts as l = 88. Each
# segment is a pair of neighbouring strips joined at the top, so both its ends are at the
# bottom. Slots run left to right, a dummy segment at each end, and the 9 lower segments
# take the odd slots of the left half and the even slots of the right, so the upper and
# lower groups share a centroid within a tenth of a slot.
set pitch 1.0
set strip_x0 1.2
set strip_y 16.4
set head 2.16
set body 87.84
set strip_top [expr {$strip_y + 2 * $head + $body}]

proc strip_x {index} { return [expr {$::strip_x0 + $index * $::pitch}] }
proc strip_centre {index} { return [expr {[strip_x $index] + 0.175}] }

proc strip {index} {
    set x [strip_x $index]
    set y $::strip_y
    set y_body [expr {$y + $::head}]
    set y_end [expr {$y_body + $::body}]
    rect xpc $x $y [expr {$x + 0.35}] $y_body
    rect xpolyres $x $y_body [expr {$x + 0.35}] $y_end
    rect xpc $x $y_end [expr {$x + 0.35}] [expr {$y_end + $::head}]
    foreach y0 [list $y $y_end] {
        rect mcon [expr {$x + 0.08}] [expr {$y0 + 0.09}] [expr {$x + 0.27}] [expr {$y0 + 2.07}]
        rect m1 [expr {$x + 0.05}] [expr {$y0 + 0.03}] [expr {$x + 0.30}] [expr {$y0 + 2.13}]
    }
}

for {set index 0} {$index < 44} {incr index} { strip $index }

# top joints, one per segment and dummy
for {set index 0} {$index < 44} {incr index 2} {
    set x0 [expr {[strip_x $index] + 0.05}]
    set x1 [expr {[strip_x [expr {$index + 1}]] + 0.30}]
    rect m1 $x0 [expr {$strip_top - 0.6}] $x1 [expr {$strip_top - 0.03}]
}

set upper_slots {0 2 4 6 8 10 11 13 15 17 19}
set lower_slots {1 3 5 7 9 12 14 16 18}
set slots [concat $upper_slots $lower_slots]
set nodes [list vdd rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8 rt9 rt10 vref rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 vss]

# bottom ends: node of every strip, dummies on vss
set ends {}
foreach index {0 1 42 43} { dict set ends $index vss }
for {set segment 0} {$segment < 20} {incr segment} {
    set left [expr {2 * ([lindex $slots $segment] + 1)}]
    dict set ends $left [lindex $nodes $segment]
    dict set ends [expr {$left + 1}] [lindex $nodes [expr {$segment + 1}]]
}

# one m2 track a node under the strips; vss goes straight down to the rail
set track_y0 3.4
set track_pitch 0.6
set head_bottom [expr {$strip_y + 0.03}]
set reach {}
dict for {index net} $ends {
    set x [strip_centre $index]
    if {$net eq "vss"} {
        rect m1 [expr {$x - 0.125}] 1.0 [expr {$x + 0.125}] $head_bottom
        continue
    }
    set number [lsearch $nodes $net]
    set y [expr {$track_y0 + $number * $track_pitch}]
    rect m1 [expr {$x - 0.125}] [expr {$y - 0.16}] [expr {$x + 0.125}] $head_bottom
    via1 $x $y
    dict lappend reach $net $x
}
dict lappend reach vdd $x_vdd
dict lappend reach vref $x_vref
dict for {net xs} $reach {
    set number [lsearch $nodes $net]
    set y [expr {$track_y0 + $number * $track_pitch}]
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    set divider_y($net) $y
    if {$net ne "vdd"} {
        set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
        label $net c m2
    }
}
via1 $x_vdd $divider_y(vdd)
via1 $x_vref $divider_y(vref)

# Tail
# Two stacks of five 0.5/20 devices in five rows on two shared gates. From the bottom:
# tail A1 A2 a2, a4 A4 A3 a2, a4 A5 vss B5 b4, b2 B3 B4 b4, b2 B2 B1 tail. Each stack turns
# at the row ends. The shared vss contact in the middle row goes down to the rail past the
# bare junctions below it, and up to the p-tap above.
set tail_y0 [expr {$y_vbn + 0.465}]
set tail_pitch 1.2
set rows {}
foreach seq {{c 20 s 20 c} {c 20 s 20 c} {c 20 c 20 c} {c 20 s 20 c} {c 20 s 20 c}} {
    set y [expr {$tail_y0 + [llength $rows] * $tail_pitch}]
    lassign [devrow n $x_dev $y 0.5 $seq 0.33] centres gates_t right_t
    lappend rows [list $y $centres]
}
set spans [list [list [expr {$tail_y0 - 0.3}] $tail_y0]]
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$tail_y0 + $row * $tail_pitch}]
    lappend spans [list [expr {$y + 0.5}] [expr {$y + $tail_pitch}]]
}
lappend spans [list [expr {$tail_y0 + 4 * $tail_pitch + 0.5}] [expr {$tail_y0 + 4 * $tail_pitch + 0.65}]]
gatepoly $gates_t $spans
set pad_x0 [expr {[lindex $gates_t 0 0] + 1.0}]
set pad_x1 [expr {$pad_x0 + 1.0}]
polybar [lindex $gates_t 0 0] [lindex $gates_t 1 1] [expr {$tail_y0 - 0.63}] $pad_x0 $pad_x1
set x_pad [expr {($pad_x0 + $pad_x1) / 2.0}]
via1 $x_pad $y_vbn

proc row_y {row} { return [lindex $::rows $row 0] }
proc row_x {row index} { return [lindex $::rows $row 1 $index] }
stretch [row_x 0 1] [row_y 0] [expr {[row_y 1] + 0.5}]
stretch [row_x 1 0] [row_y 1] [expr {[row_y 2] + 0.5}]
stretch [row_x 2 2] [row_y 2] [expr {[row_y 3] + 0.5}]
stretch [row_x 3 0] [row_y 3] [expr {[row_y 4] + 0.5}]

set y_ptap 9.2
stretch [row_x 2 1] 1.0 [expr {$y_ptap + 0.35}]
tap p [expr {$x_dev + 0.5}] [expr {$right_t - 0.75}] $y_ptap

# tail: bottom row's left end across to its vertical, top row's right end up
rect m1 [expr {$x_tail - 0.115}] [row_y 0] [row_x 0 0] [expr {[row_y 0] + 0.5}]

# Input pair
# One 10/8 finger a side, shared source between them, and a dummy at each end that LVS
# drops: all its terminals sit on the neighbouring drain's net (dl or vcm).
set pair_y 10.6
set pair_w 10.0
lassign [devrow nl $x_dev $pair_y $pair_w {c 8 c 8 c 8 c 8 c}] pair gates_pair pair_right
set pair_tracks [dict create vref 21.7 tail 22.3 vcm 22.9 dl 23.5]
set pair_reach [connect_row $pair $gates_pair $pair_y $pair_w {dl dl tail vcm vcm} {dl vref vcm vcm} $pair_tracks]
dict lappend pair_reach vref $x_vref
dict lappend pair_reach tail $x_tail [row_x 4 1]
dict lappend pair_reach vcm $x_vcm
dict lappend pair_reach dl $x_dl
dict for {net xs} $pair_reach {
    track [dict get $pair_tracks $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
stretch $x_vref $divider_y(vref) [dict get $pair_tracks vref]
via1 $x_vref [dict get $pair_tracks vref]
stretch $x_tail [row_y 0] [dict get $pair_tracks tail]
via1 $x_tail [dict get $pair_tracks tail]
stretch [row_x 4 1] [row_y 4] [dict get $pair_tracks tail]
via1 [row_x 4 1] [dict get $pair_tracks tail]

# Load mirror
# The same plan as the pair, in an n-well with its tap underneath.
set mirror_y 36.4
set mirror_w 4.0
set y_ntap 35.0
lassign [devrow p $x_dev $mirror_y $mirror_w {c 16 c 16 c 16 c 16 c}] mirror gates_mirror mirror_right
rect nwell [expr {$x_dev - 1.0}] [expr {$y_ntap - 0.4}] [expr {$mirror_right + 1.0}] [expr {$mirror_y + $mirror_w + 0.6}]
tap n [expr {$x_dev - 0.4}] [expr {$mirror_right + 0.4}] $y_ntap
rect m1 [expr {$x_vdd - 0.115}] [expr {$y_ntap + 0.06}] [expr {$x_dev - 0.3}] [expr {$y_ntap + 0.35}]
set mirror_tracks [dict create dl 41.7 vdd 42.3 vcm 42.9]
set mirror_reach [connect_row $mirror $gates_mirror $mirror_y $mirror_w {dl dl vdd vcm vcm} {dl dl dl vcm} $mirror_tracks]
dict lappend mirror_reach vdd $x_vdd
dict lappend mirror_reach vcm $x_vcm
dict lappend mirror_reach dl $x_dl
dict for {net xs} $mirror_reach {
    track [dict get $mirror_tracks $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
via1 $x_vdd [dict get $mirror_tracks vdd]

# dl between the rows on m2, vcm on metal1 beside the MIM
rect m2 [expr {$x_dl - 0.15}] [dict get $pair_tracks dl] [expr {$x_dl + 0.15}] [dict get $mirror_tracks dl]
stretch $x_vcm [dict get $pair_tracks vcm] [dict get $mirror_tracks vcm]
via1 $x_vcm [dict get $pair_tracks vcm]
via1 $x_vcm [dict get $mirror_tracks vcm]

# vdd up the right of the divider to the top edge
stretch $x_vdd $divider_y(vdd) [expr {$height - 0.4}]
via1 $x_vdd [expr {$height - 0.4}]
rect m2 [expr {$x_vdd - 0.2}] [expr {$height - 0.56}] [expr {$x_vdd + 0.2}] $height

# vbn from the left edge to the tail's gate pad
rect m2 0 [expr {$y_vbn - 0.15}] $x_pad [expr {$y_vbn + 0.15}]

# Decoupling MIM
# A 30 x 30 um plate on vcm over an m3 bottom plate on vss. The top plate leaves through a
# small m4 contact to an m3 island beside the MIM and down to the vcm pin's m2.
set mim_x 97.8
set mim_y 3.0
set mim_size 30.0
rect m3 [expr {$mim_x - 0.2}] [expr {$mim_y - 1.0}] [expr {$mim_x + $mim_size + 0.2}] [expr {$mim_y + $mim_size + 0.2}]
rect mimcap $mim_x $mim_y [expr {$mim_x + $mim_size}] [expr {$mim_y + $mim_size}]
set contact_y [expr {$mim_y + 12.0}]
rect mimcc [expr {$mim_x + 1.0}] $contact_y [expr {$mim_x + 3.0}] [expr {$contact_y + 2.0}]
rect m4 [expr {$x_vcm_pin - 0.5}] [expr {$contact_y - 0.005}] [expr {$mim_x + 3.005}] [expr {$contact_y + 2.005}]
rect m3 [expr {$x_vcm_pin - 0.45}] [expr {$contact_y - 0.2}] [expr {$x_vcm_pin + 0.45}] [expr {$contact_y + 3.4}]
rect via3 [expr {$x_vcm_pin - 0.3}] [expr {$contact_y + 0.7}] [expr {$x_vcm_pin + 0.3}] [expr {$contact_y + 1.3}]
via2 $x_vcm_pin [expr {$contact_y + 2.9}]

# bottom plate down to the rail
rect via2 [expr {$mim_x + 0.4}] [expr {$mim_y - 0.8}] [expr {$mim_x + $mim_size - 0.4}] [expr {$mim_y - 0.2}]
rect m2 [expr {$mim_x + 0.2}] 0.4 [expr {$mim_x + $mim_size - 0.2}] [expr {$mim_y - 0.1}]
rect via1 [expr {$mim_x + 0.4}] 0.6 [expr {$mim_x + $mim_size - 0.4}] 1.2

# vcm pin line, from the bottom edge to the pair's vcm track
rect m2 [expr {$x_vcm_pin - 0.2}] 0 [expr {$x_vcm_pin + 0.2}] [dict get $pair_tracks vcm]

# vss pin
set x_vss_pin 70.0
via1 $x_vss_pin 0.8
rect m2 [expr {$x_vss_pin - 0.2}] 0 [expr {$x_vss_pin + 0.2}] 0.96

# Ports, in the schematic's order
port_label vdd m2 1 [expr {$x_vdd - 0.2}] [expr {$height - 0.4}] [expr {$x_vdd + 0.2}] $height
port_label vss m2 2 [expr {$x_vss_pin - 0.2}] 0 [expr {$x_vss_pin + 0.2}] 0.4
port_label vbn m2 3 0 [expr {$y_vbn - 0.15}] 0.4 [expr {$y_vbn + 0.15}]
port_label vcm m2 4 [expr {$x_vcm_pin - 0.2}] 0 [expr {$x_vcm_pin + 0.2}] 0.4

# Checks, then save
select top cell
puts "ember_cmref: bounding box [box values] (internal units)"
drc on
drc check
drc catchup
puts "ember_cmref: [drc list count total] Magic DRC errors"
box 0 0 0 0
save ember_cmref
gds write ../gds/ember_cmref.gds
quit -noprompt
