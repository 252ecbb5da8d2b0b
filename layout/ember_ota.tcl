# ember_ota: symmetrical OTA, drawn by hand in unit rows; run from build/layout (make layout-ota)

drc off
file delete -force ember_ota.mag
load ember_ota

# Drawing helpers, all in um

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] devices.tcl]

proc wire {layer x0 y0 x1 y1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    if {$y0 == $y1} {
        rect $layer [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]
    } else {
        rect $layer [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]
    }
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc ends {gates} { return [list [lindex $gates 0 0] [lindex $gates end 1]] }

set width 156.0
set height 97.4
set pin_y 97.0
set tail_x 96.0
set ib_x 97.5
set dn_x 139.5
set dp_x 141.5

# Rails and wells
rect m1 0 0 $width 1.6
tap p 0.5 [expr {$width - 0.5}] 0.5
rect m1 0 26.4 $width 28.0
tap n 0.5 [expr {$width - 0.5}] 26.8
rect nwell 0 25.9 $width $height
rect m1 0 26.4 1.0 96.5

# NMOS loads and mirrors, 7 in series each
# Rows from the bottom: loadn, mirn, mirp, loadp. The mirror rows sit between the diode
# rows, so each side's pair shares one set of gates and both sides share one axis.
set seven {c 20 s 20 s 20 s 20 s 20 s 20 s 20 c}
lassign [devrow nl 1.5 3.03 3 $seven] loadn gates_n
devrow nl 1.5 6.63 3 $seven
set gates_p [lindex [devrow nl 1.5 10.23 3 $seven] 1]
devrow nl 1.5 13.83 3 $seven
gatepoly $gates_n {{2.73 3.03} {6.03 6.63} {9.63 9.78}}
gatepoly $gates_p {{10.08 10.23} {13.23 13.83} {16.83 17.13}}
lassign [ends $gates_n] left right
polybar $left $right 2.4 139.0 143.4
polybar $left $right 17.13 139.0 143.4
set right_column [lindex $loadn 1]
rect m1 0.4 0 1.76 16.83
stretch $right_column 3.03 2.42
rect m1 138.97 2.42 [expr {$right_column + 0.115}] 2.71
stretch $right_column 16.83 17.44
rect m1 138.97 17.15 [expr {$right_column + 0.115}] 17.44

# NMOS cascodes, cascn under cascp on one gate
lassign [devrow nl 145.5 1.9 8 {c 4 c}] cascn gates_c
lassign [devrow nl 145.5 10.5 8 {c 4 c}] cascp
gatepoly $gates_c {{1.75 1.9} {9.9 10.5} {18.5 18.8}}
polybar 145.81 149.81 18.8 146.0 149.6
rect m1 [expr {$right_column - 0.115}] 6.8 [lindex $cascn 0] 9.4
rect m1 [expr {$right_column - 0.115}] 10.6 [lindex $cascp 0] 13.1

# vbnc diode and the vbpc sink, 8 in series each, folded into two rows of 4 on shared gates
# Rows from the bottom: bpn from vbpc, bpn to vss, bnc to vss, bnc from vbnc. Each stack
# turns at the right end.
set four {c 20 s 20 s 20 s 20 c}
lassign [devrow n 1.5 18.3 1 $four] bpn gates_b
devrow n 1.5 19.9 1 $four
devrow n 1.5 21.5 1 $four
devrow n 1.5 23.1 1 $four
gatepoly $gates_b {{18.15 18.3} {19.3 19.9} {20.9 21.5} {22.5 23.1} {24.1 24.4}}
lassign [ends $gates_b] left right
polybar $left $right 24.4 2.0 10.0
set far [lindex $bpn 1]
stretch $far 18.3 20.9
stretch $far 21.5 24.1
stretch 1.645 23.1 24.71
rect m1 1.53 24.42 2.03 24.71
rect m1 0.4 20.2 1.76 22.2
rect m1 0.4 16.0 0.8 25.3

# Second p-tap, which keeps every n-diffusion within 15 um of a tap (LU.2)
tap p 0.5 [expr {$width - 0.5}] 24.95

# PMOS mirror, 4 in series each, pmd under pmo on one gate
set pfour {c 20 s 20 s 20 s 20 c}
lassign [devrow pl 1.5 30.9 4 $pfour] pmd gates_m
lassign [devrow pl 1.5 39.5 4 $pfour] pmo
gatepoly $gates_m {{30.75 30.9} {34.9 39.5} {43.5 43.8}}
lassign [ends $gates_m] left right
polybar $left $right 43.8 75.0 82.4
rect m1 0 30.9 1.76 34.9
rect m1 0 39.5 1.76 43.5

# PMOS cascodes, each row centred on its mirror row
lassign [devrow pl 84.5 28.9 8 {c 16 c}] pmdc gates_pc
lassign [devrow pl 84.5 37.5 8 {c 16 c}] pmoc
gatepoly $gates_pc {{28.75 28.9} {36.9 37.5} {45.5 45.8}}
polybar 84.81 100.81 45.8 85.0 100.5
rect m1 82.76 31.5 84.76 34.3
rect m1 82.76 40.1 84.76 42.9

# n-tap over the mirror, for the same 15 um rule on p-diffusion (LU.3)
tap n 0.5 101.5 46.5

# vbpc diode, 12 in series, folded into six rows of 2 on shared gates
# The chain runs from vbpc on the top row to vdd on the bottom one, turning at alternate ends.
set two {c 20 s 20 c}
foreach y {29.5 31.1 32.7 34.3 35.9 37.5} {
    lassign [devrow pl 103.0 $y 1 $two] centres gates_d
}
gatepoly $gates_d {{29.35 29.5} {30.5 31.1} {32.1 32.7} {33.7 34.3} {35.3 35.9} {36.9 37.5} {38.5 38.8}}
polybar 103.31 143.61 38.8 103.6 110.0
lassign $centres near far
stretch $far 29.5 32.1
stretch $far 32.7 35.3
stretch $far 35.9 38.5
stretch $near 31.1 33.7
stretch $near 34.3 36.9
stretch $near 28.0 30.5
stretch $near 37.5 39.11
rect m1 [expr {$near - 0.115}] 38.82 103.6 39.11

# Bias, tail and vbnc source units on ib, W/L 1.2/10, on shared gates
# Each row's drains run down to a track under it and its vdd contacts up to one above.
# Rows from the bottom: tail, ib, tail, then ib with the two vbnc units at its right end.
# The top row starts one pitch to the left so that its vdd contacts line up with the rows below.
set origin 11.83
set pitch 10.33
set nine {c 10 c 10 c 10 c 10 c 10 c 10 c 10 c 10 c}
set gates_i [lindex [devrow pl $origin 47.8 1.2 $nine] 1]
devrow pl $origin 51.0 1.2 $nine
devrow pl $origin 54.2 1.2 $nine
set gates_top [lindex [devrow pl [expr {$origin - $pitch}] 57.4 1.2 [concat {c 10} $nine]] 1]
gatepoly $gates_i {{47.65 47.8} {49.0 51.0} {52.2 54.2} {55.4 57.4}}
gatepoly $gates_top {{57.25 57.4} {58.6 58.9}}
lassign [ends $gates_top] left right
polybar $left $right 58.9 75.0 83.0

proc position {index} { return [expr {$::origin + 0.145 + $index * $::pitch}] }

# drains down, vdd up
set down {47.8 47.2 51.0 50.4 54.2 53.6 57.4 56.8}
set up {49.0 49.6 52.2 52.8 55.4 56.0 58.6 59.9}
foreach {row_y track} $down {
    set drains {1 3 5 7}
    if {$row_y == 57.4} { set drains {-1 1 3 5} }
    foreach index $drains {
        stretch [position $index] $row_y $track
        via1 [position $index] $track
    }
}
foreach {row_y track} $up {
    foreach index {0 2 4 6 8} {
        stretch [position $index] $row_y $track
        via1 [position $index] $track
    }
    wire m2 0.5 $track [position 8] $track
    via1 0.5 $track
}

# tail and ib tracks, joined at the right end
foreach track {47.2 53.6} {
    wire m2 [position 1] $track $tail_x $track
    via2 $tail_x $track
}
foreach track {50.4 56.8} {
    wire m2 [position -1] $track $ib_x $track
    via2 $ib_x $track
}
via1 82.8 59.065
wire m2 82.8 59.065 $ib_x 59.065 0.32
via2 $ib_x 59.065

# vbnc units: the drain between the top row's last two gates
set vbnc_x [position 7]
stretch $vbnc_x 58.6 60.76
stack $vbnc_x 60.6

# Input pair, 8 + 8 units of W/L 60/2, as two rows of 15 um fingers
# Each unit has two fingers around its drain in each row. The upper row runs ABBA ABBA ABBA
# ABBA and the lower row the mirror of it, so both sides share one centroid. The gate buses
# run between the rows, where each row's bars face them, and the two rows' risers sit 1 um
# either side of the drain so that they never meet.
# Fingers of 15 um rather than 30 keep every point of the pair within 15 um of an n-tap
# (LU.3). Each row ends in a dummy finger with gate, source and drain all on tail, because
# LVS drops a dummy only when all of its terminals but the body are on one net.
set pattern(upper) {A B B A A B B A A B B A A B B A}
set pattern(lower) {B A A B B A A B B A A B B A A B}
set seq {c 2 c}
for {set unit 0} {$unit < 16} {incr unit} { lappend seq 2 c 2 c }
lappend seq 2 c
set gate_bus(B) 77.8
set gate_bus(A) 79.2
set riser_x {}

foreach {row row_y bar_y riser_offset} {lower 61.4 76.7 -1.0 upper 80.53 79.9 1.0} {
    lassign [devrow pl 1.5 $row_y 15 $seq] pair gates_pair
    set row_top [expr {$row_y + 15}]
    if {$row eq "lower"} {
        gatepoly $gates_pair [list [list [expr {$row_y - 0.15}] $row_y] [list $row_top $bar_y]]
        set pad_edge [expr {$bar_y + 0.02}]
        set column_end $row_top
    } else {
        gatepoly $gates_pair [list [list [expr {$bar_y + 0.33}] $row_y] [list $row_top [expr {$row_top + 0.15}]]]
        set pad_edge [expr {$bar_y + 0.31}]
        set column_end $row_y
    }
    set bus(tail) [expr {$row_y + 2.5}]
    set bus(A) [expr {$row_y + 7.5}]
    set bus(B) [expr {$row_y + 12.5}]
    lappend tail_buses $bus(tail)
    lappend dp_buses $bus(A)
    lappend dn_buses $bus(B)

    for {set index 0} {$index < 35} {incr index} {
        set x [lindex $pair $index]
        if {$index < 2 || $index == 34 || $index % 2 == 1} {
            via1 $x $bus(tail)
        } else {
            via1 $x $bus([lindex $pattern($row) [expr {($index - 2) / 2}]])
        }
    }
    wire m2 [lindex $pair 0] $bus(tail) $tail_x $bus(tail)
    wire m2 [lindex $pair 2] $bus(A) $dp_x $bus(A)
    wire m2 [lindex $pair 2] $bus(B) $dn_x $bus(B)
    via2 $tail_x $bus(tail)
    via2 $dp_x $bus(A)
    via2 $dn_x $bus(B)

    for {set unit 0} {$unit < 16} {incr unit} {
        set side [lindex $pattern($row) $unit]
        set x0 [lindex $gates_pair [expr {1 + 2 * $unit} ] 0]
        set x1 [lindex $gates_pair [expr {2 + 2 * $unit}] 1]
        polybar $x0 $x1 $bar_y [expr {$x0 + 0.2}] [expr {$x1 - 0.2}]
        set x [expr {[lindex $pair [expr {2 + 2 * $unit}]] + $riser_offset}]
        stretch $x $pad_edge $gate_bus($side)
        via1 $x $gate_bus($side)
        lappend riser_x $x
    }

    # dummies, gate to the outer contact
    foreach gate [list [lindex $gates_pair 0] [lindex $gates_pair end]] {
        lassign $gate x0 x1
        polybar $x0 $x1 $bar_y [expr {$x0 + 0.2}] [expr {$x1 - 0.2}]
    }
    set left [lindex $pair 0]
    set right [lindex $pair 34]
    stretch $left $column_end $pad_edge
    stretch $right $column_end $pad_edge
    rect m1 [expr {$left - 0.115}] [expr {$bar_y + 0.02}] [expr {[lindex $gates_pair 0 1] - 0.17}] [expr {$bar_y + 0.31}]
    rect m1 [expr {[lindex $gates_pair end 0] + 0.17}] [expr {$bar_y + 0.02}] [expr {$right + 0.115}] [expr {$bar_y + 0.31}]
}
set riser_x [lsort -real $riser_x]
wire m2 [lindex $riser_x 0] $gate_bus(A) [lindex $riser_x end] $gate_bus(A)
wire m2 [lindex $riser_x 0] $gate_bus(B) [lindex $riser_x end] $gate_bus(B)

# n-taps under, between and over the pair rows, for latch-up
# The middle one is contacted on local interconnect only, because the gate risers cross it
# on metal1. It meets metal1 at the left end alone.
tap n 0.5 81.5 60.4
tap n 0.5 81.5 96.1
rect nsd 0.5 78.3 81.5 78.71
rect nsc 0.62 78.42 81.38 78.59
rect li 0.54 78.42 81.46 78.59
rect mcon 0.62 78.42 1.1 78.59
rect m1 0 78.36 1.13 78.65

# dp and dn down to the NMOS diodes, on metal3 along the right side
stack $dn_x 2.565
stack $dp_x 17.295
wire m3 $dn_x 2.565 $dn_x [lindex $dn_buses end] 0.5
wire m3 $dp_x 17.295 $dp_x [lindex $dp_buses end] 0.5

# tail and ib verticals
wire m3 $tail_x 47.2 $tail_x [lindex $tail_buses end] 0.5
wire m3 $ib_x 50.4 $ib_x $pin_y 0.5

# vbnc: diode row, NMOS cascode gates and the vbnc units
set vbnc_track 24.565
via1 4.0 $vbnc_track
wire m2 4.0 $vbnc_track 147.8 $vbnc_track
via2 147.8 $vbnc_track
stack 147.8 18.965
wire m3 147.8 18.965 147.8 $vbnc_track 0.5
via2 $vbnc_x $vbnc_track
wire m3 $vbnc_x $vbnc_track $vbnc_x 60.6 0.5

# vbpc: bpn drain, vbpc diode and PMOS cascode gates
set vbpc_x 102.2
via1 1.645 18.8
wire m2 1.645 18.8 $vbpc_x 18.8
via2 $vbpc_x 18.8
wire m3 $vbpc_x 18.8 $vbpc_x 45.965 0.5
via1 104.0 38.965
wire m2 104.0 38.965 $vbpc_x 38.965 0.37
via2 $vbpc_x 38.965
via1 100.0 45.965
wire m2 100.0 45.965 $vbpc_x 45.965 0.37
via2 $vbpc_x 45.965

# pm: NMOS cascode drain, PMOS cascode drain and the PMOS mirror gates
set pm_x 152.5
set column_x [lindex $cascn 1]
via1 $column_x 5.9
wire m2 $column_x 5.9 $pm_x 5.9
via2 $pm_x 5.9
wire m3 $pm_x 5.9 $pm_x 33.0 0.5
via2 $pm_x 33.0
set column_x [lindex $pmdc 1]
wire m2 $column_x 33.0 $pm_x 33.0
stack $column_x 33.0
wire m3 $column_x 33.0 $column_x 43.965 0.5
via2 $column_x 43.965
wire m2 80.0 43.965 $column_x 43.965
via1 80.0 43.965

# out: both cascode drains, up to the pin
set out_x [lindex $cascp 1]
stack $out_x 14.5
via1 [lindex $pmoc 1] 41.0
wire m2 [lindex $pmoc 1] 41.0 $out_x 41.0
via2 $out_x 41.0
wire m3 $out_x 14.5 $out_x $pin_y 0.5

# Pins on the top edge, next to the capacitor array
set inp_x [lindex $pair 17]
set inn_x [lindex $pair 15]
foreach {name x y} [list inp $inp_x $gate_bus(A) inn $inn_x $gate_bus(B)] {
    via2 $x $y
    wire m3 $x $y $x $pin_y 0.5
}
foreach x [list $inp_x $inn_x $ib_x $out_x] {
    via2 $x $pin_y
    rect m2 [expr {$x - 0.2}] [expr {$pin_y - 0.185}] [expr {$x + 0.2}] $height
}

# Ports, in the schematic's order
set ports [list \
    vdd m1 [list 0 26.4 $width 28.0] \
    vss m1 [list 0 0 $width 1.6] \
    inp m2 [list [expr {$inp_x - 0.2}] 97.0 [expr {$inp_x + 0.2}] $height] \
    inn m2 [list [expr {$inn_x - 0.2}] 97.0 [expr {$inn_x + 0.2}] $height] \
    out m2 [list [expr {$out_x - 0.2}] 97.0 [expr {$out_x + 0.2}] $height] \
    ib m2 [list [expr {$ib_x - 0.2}] 97.0 [expr {$ib_x + 0.2}] $height]]
set number 1
foreach {name layer area} $ports {
    lassign $area x0 y0 x1 y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $number
    incr number
}

# Checks, then save
select top cell
drc on
drc check
drc catchup
puts "ember_ota: [drc list count total] Magic DRC errors"
box 0 0 0 0
save ember_ota
gds write ../gds/ember_ota.gds
quit -noprompt
