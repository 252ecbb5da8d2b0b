# Painting helpers that every layout script sources, with coordinates in um:
# a rectangle of one layer, and a labelled port with its index in the cell's port order.

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
    paint $layer
}

proc port_label {name layer index x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

# Wires and vias
# Vertical runs are m2 and horizontal tracks m3 (m4 only off the array's top plates), so
# a run crosses a track without touching it and every join is a via.
proc hwire {layer y x1 x2 {width 0.8}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 {width 0.8}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}
proc via12 {x y} {
    rect m1 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc via23 {x y} {
    rect m2 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
proc via34 {x y} {
    rect m3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Leaves and their ports
# A leaf's ports are read from its own .mag (rlabel lines), so the wiring follows a leaf when
# its script moves a pin. A .mag counts in 0.01 um units, or 0.005 um under "magscale 1 2".
proc read_ports {cell} {
    set file [open $cell.mag]
    set ports [dict create]
    set unit 0.01
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict set ports $name [list $layer [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $file
    return $ports
}

proc place {cell instance x y {orientation ""}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    if {$orientation eq ""} { getcell $cell } else { getcell $cell $orientation }
    identify $instance
    set bbox [box values]
    set ::leaf($instance) [list $cell $x $y $orientation \
        [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]]
    set ::ports($instance) [read_ports $cell]
}

# Centre of a leaf's port in core coordinates, with its layer
proc pin {instance name} {
    lassign $::leaf($instance) cell x y orientation height
    lassign [dict get $::ports($instance) $name] layer x1 y1 x2 y2
    set cx [expr {$x + ($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$orientation eq "v"} { set cy [expr {$height - $cy}] }
    return [list [expr {$cx}] [expr {$y + $cy}] $layer]
}

# A leaf's port rectangle in the parent's coordinates, with its layer
proc leaf_port {instance name} {
    lassign [dict get $::ports($instance) $name] layer x1 y1 x2 y2
    lassign $::leaf($instance) cell x y
    list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}
