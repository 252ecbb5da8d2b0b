# Device-row helpers that the transistor cells' scripts share, with coordinates in um

proc um {value} { return [format %.3fum $value] }

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Contact column on a diffusion row, stacked up to metal1
proc column {contact x y w} {
    rect $contact [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + $w - 0.06}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.02}] [expr {$x + 0.085}] [expr {$y + $w + 0.02}]
    rect mcon [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + $w - 0.06}]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$y + $w}]
}

# Metal1 of a contact column stretched from its row to y
proc stretch {x y0 y1} {
    rect m1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
}

# One diffusion row of gates. In seq, "c" is a contact, "s" a bare junction between
# two gates in series (bare wide), and a number is a gate length. Returns the contact centres,
# the gate ranges and the right end.
proc devrow {kind x y w seq {bare 0.3}} {
    lassign [dict get {n {ndiff ndc nfet} nl {ndiff ndc nfetlvt} p {pdiff pdc pfet} pl {pdiff pdc pfetlvt}} $kind] \
        diff contact fet
    set pos $x
    set centres {}
    set gates {}
    set last [expr {[llength $seq] - 1}]
    set index 0
    foreach item $seq {
        if {$item eq "c"} {
            if {$index == 0} {
                lappend centres [expr {$pos + 0.145}]
                set pos [expr {$pos + 0.31}]
            } elseif {$index == $last} {
                lappend centres [expr {$pos + 0.165}]
                set pos [expr {$pos + 0.31}]
            } else {
                lappend centres [expr {$pos + 0.165}]
                set pos [expr {$pos + 0.33}]
            }
        } elseif {$item eq "s"} {
            set pos [expr {$pos + $bare}]
        } else {
            lappend gates [list $pos [expr {$pos + $item}]]
            set pos [expr {$pos + $item}]
        }
        incr index
    }
    rect $diff $x $y $pos [expr {$y + $w}]
    foreach centre $centres { column $contact $centre $y $w }
    foreach gate $gates { rect $fet [lindex $gate 0] $y [lindex $gate 1] [expr {$y + $w}] }
    return [list $centres $gates $pos]
}

# Poly over every gate range in each y span of spans (the gaps between rows)
proc gatepoly {gates spans} {
    foreach gate $gates {
        foreach span $spans {
            rect poly [lindex $gate 0] [lindex $span 0] [lindex $gate 1] [lindex $span 1]
        }
    }
}

# Poly bar 0.33 tall at y joining gates, with a contact pad up to metal1 from px0 to px1
proc polybar {x0 x1 y px0 px1} {
    rect poly $x0 $y $x1 [expr {$y + 0.33}]
    rect pc $px0 [expr {$y + 0.08}] $px1 [expr {$y + 0.25}]
    rect li [expr {$px0 - 0.08}] [expr {$y + 0.08}] [expr {$px1 + 0.08}] [expr {$y + 0.25}]
    rect mcon $px0 [expr {$y + 0.08}] $px1 [expr {$y + 0.25}]
    rect m1 [expr {$px0 - 0.03}] [expr {$y + 0.02}] [expr {$px1 + 0.03}] [expr {$y + 0.31}]
}

# Tap strip 0.41 tall, contacted up to metal1
proc tap {kind x0 x1 y} {
    lassign [dict get {p {psd psc} n {nsd nsc}} $kind] diff contact
    rect $diff $x0 $y $x1 [expr {$y + 0.41}]
    rect $contact [expr {$x0 + 0.12}] [expr {$y + 0.12}] [expr {$x1 - 0.12}] [expr {$y + 0.29}]
    rect li [expr {$x0 + 0.04}] [expr {$y + 0.12}] [expr {$x1 - 0.04}] [expr {$y + 0.29}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y + 0.12}] [expr {$x1 - 0.12}] [expr {$y + 0.29}]
    rect m1 [expr {$x0 + 0.09}] [expr {$y + 0.06}] [expr {$x1 - 0.09}] [expr {$y + 0.35}]
}
