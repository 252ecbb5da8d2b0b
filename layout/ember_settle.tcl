# EMBER-SCALP settle-switch gate drive, one minimum inverter

drc off
snap internal
cellname rename (UNNAMED) ember_settle
load ember_settle
box values 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

set width 2.3
set height 3.55

# Devices share one gate: source | gate | drain, nfet at yn and pfet at yp
set xs 0.9
set xg [expr {$xs + 0.29}]
set xd [expr {$xg + 0.15}]
set xe [expr {$xd + 0.29}]
set yn 0.9
set yp 2.1
set w 0.42

# Local interconnect first, so that contacts painted later keep their cuts
rect li 0.57 0.17 1.73 0.50
rect li 0.57 2.99 1.73 3.32
rect li [expr {$xs + 0.065}] 0.17 [expr {$xs + 0.235}] [expr {$yn + $w - 0.045}]
rect li [expr {$xs + 0.065}] [expr {$yp + 0.045}] [expr {$xs + 0.235}] 3.32
rect li [expr {$xd + 0.055}] [expr {$yn + 0.045}] [expr {$xd + 0.225}] [expr {$yp + $w - 0.045}]
rect li [expr {$xs + 0.05}] 1.52 [expr {$xs + 0.22}] 1.85

# nfet and pfet
rect ndiff $xs $yn $xe [expr {$yn + $w}]
rect nfet $xg $yn $xd [expr {$yn + $w}]
rect pdiff $xs $yp $xe [expr {$yp + $w}]
rect pfet $xg $yp $xd [expr {$yp + $w}]
foreach {x y} [list [expr {$xs + 0.065}] $yn [expr {$xd + 0.055}] $yn] {
    rect ndc $x [expr {$y + 0.125}] [expr {$x + 0.17}] [expr {$y + 0.295}]
}
foreach {x y} [list [expr {$xs + 0.065}] $yp [expr {$xd + 0.055}] $yp] {
    rect pdc $x [expr {$y + 0.125}] [expr {$x + 0.17}] [expr {$y + 0.295}]
}

# Gate with its contact between the devices, on the source side
rect poly $xg [expr {$yn - 0.13}] $xd $yn
rect poly $xg [expr {$yn + $w}] $xd $yp
rect poly $xg [expr {$yp + $w}] $xd [expr {$yp + $w + 0.13}]
rect poly $xs 1.52 $xd 1.85
rect pc [expr {$xs + 0.05}] 1.6 [expr {$xs + 0.22}] 1.77

# Substrate tap on vss and n-well tap on vdd, under the rails
rect psd 0.5 0.13 1.8 0.49
rect psc 0.65 0.25 1.65 0.42
rect nwell 0.3 1.92 2.0 $height
rect nsd 0.5 2.95 1.8 3.36
rect nsc 0.65 3.07 1.65 3.24

# Supply rails
rect m1 0 0 $width 0.48
rect m1 0 3.01 $width $height
rect mcon 0.7 0.25 1.6 0.42
rect mcon 0.7 3.07 1.6 3.24

# settle: gate contact out to the left edge on met2
rect mcon [expr {$xs + 0.05}] 1.6 [expr {$xs + 0.22}] 1.77
rect m1 0.3 1.54 [expr {$xs + 0.28}] 1.83
rect via1 0.35 1.555 0.61 1.815
rect m2 0 1.505 0.66 1.865

# sw: joined drains out to the right edge on met2
rect mcon [expr {$xd + 0.055}] 1.6 [expr {$xd + 0.225}] 1.77
rect m1 [expr {$xd - 0.005}] 1.54 [expr {$xd + 0.71}] 1.83
rect via1 [expr {$xd + 0.41}] 1.555 [expr {$xd + 0.67}] 1.815
rect m2 [expr {$xd + 0.36}] 1.505 $width 1.865

# Ports: signals on met2 at the edges, supplies on the met1 rails
port_label settle m2 1 0 1.505 0.2 1.865
port_label sw m2 2 [expr {$width - 0.2}] 1.505 $width 1.865
port_label vdd m1 3 0 3.01 $width $height
port_label vss m1 4 0 0 $width 0.48

select top cell
puts "ember_settle bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
drc on
drc style drc(full)
drc check
drc catchup
puts "ember_settle drc: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes]"
    foreach b [lrange $boxes 0 3] { puts "    [lmap v $b {expr {$v * 0.005}}]" }
}

writeall force
gds write ../gds/ember_settle.gds
quit -noprompt
