# ember_caps: Cin array with dummy ring, Cf pair and switched CL

cellname rename (UNNAMED) ember_caps
drc off
snap internal

source [file join [file dirname [info script]] draw.tcl]

# Grid
# The kit's generator clamps MIM plates to 30 um, so the 31.1 x 31.85 um units are painted
# here. The plate's m3 reaches 1 um below the MIM cap to hold the via2 taps clear of it.
set pitch_x 33.5
set pitch_y 35.05
set columns 8
set base_y 14.0
set top_y [expr {$base_y + 7 * $pitch_y - 2.0}]
set cell_top [expr {$top_y + 12.0}]
set ring_x [expr {($columns + 1) * $pitch_x}]
set cl_x [expr {$ring_x + $pitch_x + 2.0}]
set strip_p 9.0
set strip_n 22.5

proc site_x {column} { return [expr {$column * $::pitch_x}] }
proc site_y {row} { return [expr {$::base_y + $row * $::pitch_y}] }

# Active units get a 2 um top contact beside their via4 only. Magic puts no shield between
# m4 and m3 inside the MIM cap, so a full m4 plate extracts as an extra 84 aF/um2 (about 4 %)
# across every unit, which the kit's MIM model already holds.
proc plate {x y} {
    rect m3 $x $y [expr {$x + 31.5}] [expr {$y + 33.05}]
    rect mimcap [expr {$x + 0.2}] [expr {$y + 1.0}] [expr {$x + 31.3}] [expr {$y + 32.85}]
}
proc unit {x y tap} {
    plate $x $y
    set yc [expr {$y + 16.925}]
    rect m4 [expr {$tap - 1.005}] [expr {$yc - 2.905}] [expr {$tap + 1.005}] [expr {$yc + 1.005}]
    rect mimcc [expr {$tap - 1.0}] [expr {$yc - 2.9}] [expr {$tap + 1.0}] [expr {$yc - 0.9}]
    rect via4 [expr {$tap - 0.7}] [expr {$yc - 0.7}] [expr {$tap + 0.7}] [expr {$yc + 0.7}]
}
proc dummy {x y} {
    plate $x $y
    rect m4 [expr {$x + 0.395}] [expr {$y + 1.195}] [expr {$x + 31.105}] [expr {$y + 32.655}]
    rect mimcc [expr {$x + 0.4}] [expr {$y + 1.2}] [expr {$x + 31.1}] [expr {$y + 32.65}]
}

# bottom plate down to an m2 strip
proc bottom_tap {x y} {
    rect m2 [expr {$x - 0.5}] [expr {$y + 0.1}] [expr {$x + 0.5}] [expr {$y + 0.9}]
    rect via2 [expr {$x - 0.3}] [expr {$y + 0.2}] [expr {$x + 0.3}] [expr {$y + 0.8}]
}

# tie two neighbouring dummies, m3 to m3 and m4 to m4, with a via3 between the plates
proc bridge {x y direction} {
    if {$direction eq "h"} {
        rect m3 [expr {$x + 31.5}] [expr {$y + 3}] [expr {$x + $::pitch_x}] [expr {$y + 30}]
        rect m4 [expr {$x + 31.105}] [expr {$y + 3}] [expr {$x + $::pitch_x + 0.395}] [expr {$y + 30}]
        set cx [expr {$x + 32.5}]
        set cy [expr {$y + 16.5}]
    } else {
        rect m3 [expr {$x + 3}] [expr {$y + 33.05}] [expr {$x + 28.5}] [expr {$y + $::pitch_y}]
        rect m4 [expr {$x + 3}] [expr {$y + 32.655}] [expr {$x + 28.5}] [expr {$y + $::pitch_y + 1.195}]
        set cx [expr {$x + 15.75}]
        set cy [expr {$y + 34.05}]
    }
    rect via3 [expr {$cx - 0.3}] [expr {$cy - 0.3}] [expr {$cx + 0.3}] [expr {$cy + 0.3}]
}

# Cin core
# One site per entry: column, row and side (p: xp over inp, n: xn over inn). The left half is
# a checkerboard and the right half its image through the core's centre, so both sides share
# one centroid. With an even column count the two halves meet with a seam down the middle.
set cin_sites {
    {1 1 n} {2 1 p} {3 1 n} {4 1 p} {5 1 p} {6 1 n} {7 1 p} {8 1 n}
    {1 2 p} {2 2 n} {3 2 p} {4 2 n} {5 2 n} {6 2 p} {7 2 n} {8 2 p}
    {1 3 n} {2 3 p} {3 3 n} {4 3 p} {5 3 p} {6 3 n} {7 3 p} {8 3 n}
    {1 4 p} {2 4 n} {3 4 p} {4 4 n} {5 4 n} {6 4 p} {7 4 n} {8 4 p}
    {1 5 n} {2 5 p} {3 5 n} {4 5 p} {5 5 p} {6 5 n} {7 5 p} {8 5 n}
}
foreach site $cin_sites {
    lassign $site column row side
    set x [site_x $column]
    set y [site_y $row]
    set strip [expr {$x + ($side eq "p" ? $strip_p : $strip_n)}]
    unit $x $y $strip
    bottom_tap $strip $y
}

# Dummy ring, both plates on vss
for {set column 0} {$column <= $columns + 1} {incr column} {
    for {set row 0} {$row < 7} {incr row} {
        if {$column > 0 && $column <= $columns && $row > 0 && $row < 6} continue
        set x [site_x $column]
        set y [site_y $row]
        dummy $x $y
        if {($row == 0 || $row == 6) && $column <= $columns} { bridge $x $y h }
        if {($column == 0 || $column == $columns + 1) && $row < 6} { bridge $x $y v }
    }
}

# Cin strips and buses
# Electrodes leave at the bottom (inn on m3, inp on m2 under it), xp and xn at the top
# (xn on m4, xp on m5 above it), so each side's wiring stays on its own edge.
set strip_bottom [expr {[site_y 1] + 15.7}]
set tab_top [expr {[site_y 5] + 0.9}]
for {set column 1} {$column <= $columns} {incr column} {
    set x [site_x $column]
    set xp_strip [expr {$x + $strip_p}]
    set xn_strip [expr {$x + $strip_n}]

    rect m2 [expr {$xp_strip - 0.5}] 6.0 [expr {$xp_strip + 0.5}] $tab_top
    rect m2 [expr {$xn_strip - 0.5}] 10.0 [expr {$xn_strip + 0.5}] $tab_top
    rect via2 [expr {$xn_strip - 0.3}] 10.7 [expr {$xn_strip + 0.3}] 11.3

    rect m5 [expr {$xp_strip - 1.2}] $strip_bottom [expr {$xp_strip + 1.2}] [expr {$top_y + 8.8}]
    rect m5 [expr {$xn_strip - 1.2}] $strip_bottom [expr {$xn_strip + 1.2}] [expr {$top_y + 4.4}]
    rect via4 [expr {$xn_strip - 0.7}] [expr {$top_y + 2.5}] [expr {$xn_strip + 0.7}] [expr {$top_y + 3.9}]
}
set last_x [site_x $columns]
rect m3 54.5 10.0 [expr {$last_x + $strip_n + 1.5}] 12.0
rect m2 30.0 6.0 [expr {$last_x + $strip_p + 0.5}] 8.0

# Cf pair
# Each 13.99 um plate is contacted at its upper edge, and its via4 sits 2.35 um beyond the
# plate's m3, to keep the m4 and m5 over the bottom plate (parasitic on Cf) to a fraction of
# a fF. Both top plates leave the same way, so the two sides see the same wiring.
set cf_size 13.99
proc small_unit {x y} {
    set size $::cf_size
    set xc [expr {$x + $size / 2.0}]
    set edge [expr {$y + $size + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $size + 0.2}] $edge
    rect mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
    rect m4 [expr {$xc - 0.405}] [expr {$y + $size - 1.005}] [expr {$xc + 0.405}] [expr {$edge + 2.35}]
    rect mimcc [expr {$xc - 0.4}] [expr {$y + $size - 1.0}] [expr {$xc + 0.4}] [expr {$y + $size - 0.2}]
    rect m4 [expr {$xc - 0.9}] [expr {$edge + 2.35}] [expr {$xc + 0.9}] [expr {$edge + 4.15}]
    rect via4 [expr {$xc - 0.7}] [expr {$edge + 2.55}] [expr {$xc + 0.7}] [expr {$edge + 3.95}]
    return $xc
}
set cf_y 238.0
set cf_strip_y [expr {$cf_y + $cf_size + 2.25}]

set cfn_x [expr {$cl_x + 10.0}]
set xc [small_unit $cfn_x $cf_y]
rect m5 [expr {$xc - 1.2}] $cf_strip_y [expr {$xc + 1.2}] [expr {$top_y + 4.4}]
rect via4 [expr {$xc - 0.7}] [expr {$top_y + 2.5}] [expr {$xc + 0.7}] [expr {$top_y + 3.9}]
rect m4 54.5 [expr {$top_y + 2.0}] [expr {$xc + 1.2}] [expr {$top_y + 4.4}]

set cfp_x [expr {$cl_x + 57.0}]
set xc [small_unit $cfp_x $cf_y]
rect m5 [expr {$xc - 1.2}] $cf_strip_y [expr {$xc + 1.2}] [expr {$top_y + 8.8}]
rect m5 41.3 [expr {$top_y + 6.4}] [expr {$xc + 1.2}] [expr {$top_y + 8.8}]
set vcm_x [expr {$cfp_x + $cf_size + 2.2}]
rect m3 [expr {$cfp_x + $cf_size + 0.2}] [expr {$cf_y + 3.0}] [expr {$vcm_x + 2.0}] [expr {$cf_y + 7.0}]
rect m3 $vcm_x [expr {$cf_y + 3.0}] [expr {$vcm_x + 2.0}] $cell_top

# CL block
# Row 0 holds the switched units (bottom plates bl12 to bl14), rows 1 to 4 the fixed ones.
# Top plates join on m5 strips, fixed bottom plates join the dummy ring on m3.
for {set column 0} {$column < 3} {incr column} {
    set x [expr {$cl_x + $column * $pitch_x}]
    set tap [expr {$x + 15.75}]
    for {set row 0} {$row < 5} {incr row} {
        set y [site_y $row]
        unit $x $y $tap
        if {$row > 0 && $column < 2} { rect m3 [expr {$x + 31.5}] [expr {$y + 3}] [expr {$x + $pitch_x}] [expr {$y + 30}] }
        if {$row > 0 && $row < 4} { rect m3 [expr {$x + 3}] [expr {$y + 33.05}] [expr {$x + 28.5}] [expr {$y + $pitch_y}] }
    }
    rect m5 [expr {$tap - 1.2}] [expr {[site_y 0] + 15.7}] [expr {$tap + 1.2}] 190.9
}
rect m5 [expr {$cl_x + 14.55}] 188.5 [expr {$cl_x + 83.95}] 190.9
for {set row 1} {$row < 5} {incr row} {
    set y [site_y $row]
    rect m3 [expr {$cl_x - 4.0}] [expr {$y + 3}] $cl_x [expr {$y + 30}]
}

# out to the bottom plate of Cfn
rect m4 [expr {$cl_x + 13.75}] 188.5 [expr {$cl_x + 17.75}] [expr {$cf_y - 6.0}]
rect via4 [expr {$cl_x + 15.05}] 189.0 [expr {$cl_x + 16.45}] 190.4
rect m3 [expr {$cl_x + 13.0}] [expr {$cf_y - 8.0}] [expr {$cl_x + 17.0}] [expr {$cf_y - 0.2}]
rect via3 [expr {$cl_x + 14.7}] [expr {$cf_y - 7.4}] [expr {$cl_x + 15.3}] [expr {$cf_y - 6.8}]

# CL switches
# One nfet_01v8 under each switched unit: drain up to the bottom plate on m2, source and
# guard ring to the vss bus on m3, gate down on m1 to c0 (column 0) or c1 (columns 1 and 2).
foreach column {0 1 2} {
    set xc [expr {$cl_x + $column * $pitch_x + 12.0}]
    set yc 5.0
    box [format %.3fum [expr {$xc - 0.79}]] [format %.3fum [expr {$yc - 1.285}]] \
        [format %.3fum [expr {$xc - 0.79}]] [format %.3fum [expr {$yc - 1.285}]]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 switch_$column w 1 l 0.15 nf 1 guard 1 topc 0

    rect m1 [expr {$xc + 0.105}] 4.7 [expr {$xc + 1.95}] 5.3
    rect via1 [expr {$xc + 1.45}] 4.8 [expr {$xc + 1.85}] 5.2
    rect m2 [expr {$xc + 1.15}] 4.7 [expr {$xc + 2.15}] 14.9
    bottom_tap [expr {$xc + 1.65}] [site_y 0]

    rect m1 [expr {$xc - 2.05}] 4.7 [expr {$xc - 0.105}] 5.3
    rect mcon [expr {$xc - 0.875}] 4.8 [expr {$xc - 0.705}] 5.2
    rect via1 [expr {$xc - 1.85}] 4.8 [expr {$xc - 1.45}] 5.2
    rect m2 [expr {$xc - 2.05}] 4.7 [expr {$xc - 1.25}] 6.1
    rect via2 [expr {$xc - 1.85}] 5.6 [expr {$xc - 1.45}] 6.0
    rect m3 [expr {$xc - 2.15}] 5.5 [expr {$xc - 1.15}] 11.0

    set gate_bottom [expr {$column == 2 ? 1.0 : 0.0}]
    rect m1 [expr {$xc - 0.145}] $gate_bottom [expr {$xc + 0.145}] 4.34
    set switch_x($column) $xc
}
rect m1 [expr {$switch_x(1) - 0.145}] 1.0 [expr {$switch_x(2) + 0.145}] 1.5
foreach column {0 1} { rect m1 [expr {$switch_x($column) - 0.5}] 0.0 [expr {$switch_x($column) + 0.5}] 0.5 }

# vss bus and its tie to the dummy ring
set vss_x [expr {$cl_x + 93.0}]
rect m3 [expr {$ring_x + 0.5}] 10.0 [expr {$cl_x + 98.5}] 12.0
rect m3 [expr {$ring_x + 2.5}] 12.0 [expr {$ring_x + 30.5}] [site_y 0]

# Port stubs
set out_x [expr {$cl_x + 79.0}]
rect via2 30.7 6.7 31.3 7.3
rect m3 30.0 0.0 32.0 8.0
rect m3 60.0 0.0 62.0 12.0
rect m3 $vss_x 0.0 [expr {$vss_x + 4.0}] 12.0
rect m4 100.0 [expr {$top_y + 6.4}] 102.4 $cell_top
rect via4 100.5 [expr {$top_y + 6.9}] 101.9 [expr {$top_y + 8.3}]
rect m4 110.0 [expr {$top_y + 4.4}] 112.0 $cell_top
rect m4 $out_x 188.5 [expr {$out_x + 4.0}] $cell_top
rect via4 [expr {$out_x + 1.3}] 189.0 [expr {$out_x + 2.7}] 190.4

# Ports, in the schematic's order
set edge [expr {$cell_top - 1.0}]
port_label inp metal3 1 30.0 0.0 32.0 1.0
port_label inn metal3 2 60.0 0.0 62.0 1.0
port_label xp metal4 3 100.0 $edge 102.4 $cell_top
port_label xn metal4 4 110.0 $edge 112.0 $cell_top
port_label out metal4 5 $out_x $edge [expr {$out_x + 4.0}] $cell_top
port_label vcm metal3 6 $vcm_x $edge [expr {$vcm_x + 2.0}] $cell_top
port_label vss metal3 7 $vss_x 0.0 [expr {$vss_x + 4.0}] 1.0
port_label c0 metal1 8 [expr {$switch_x(0) - 0.5}] 0.0 [expr {$switch_x(0) + 0.5}] 0.5
port_label c1 metal1 9 [expr {$switch_x(1) - 0.5}] 0.0 [expr {$switch_x(1) + 0.5}] 0.5

# Check and write
select top cell
puts "ember_caps bbox [box values]"
drc on
drc check
drc catchup
puts "ember_caps drc [drc list count total]"
writeall force
gds write ../gds/ember_caps.gds
quit -noprompt
