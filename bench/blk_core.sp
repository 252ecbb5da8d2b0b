EMBER-SCALP blk_core: the core alone in its closed loop, with ideal bias and reference
.options abstol=1e-17 itl1=1000
.include circuit/ember_core.spice
.include circuit/ember_wells.spice

* ideal bias and reference in place of ember_dac and ember_cmref
vsupply vdd 0 dc {vdd}
vref vcm 0 dc {0.45*vdd}
iib ib 0 dc 200n

* settle open, coarse setting c = 1, next stage on out
vsettle settle 0 dc 0
vc0 c0 0 dc {vdd}
vc1 c1 0 dc 0
cload out 0 1p

* electrodes, signal on inn
vep ep 0 dc {0.45*vdd}
ven en 0 dc {0.45*vdd} ac 1
rep ep inp 10k
ren en inn 10k

xcore vdd 0 inp inn xp xn out vcm ib settle c0 c1 wellp welln ember_core
xwells wellp welln 0 ember_wells
.nodeset v(xp)={0.45*vdd} v(xn)={0.45*vdd} v(out)={0.45*vdd} v(wellp)={0.45*vdd} v(welln)={0.45*vdd}

.control
op
let shift_mv = (v(out) - v(vcm))*1000
echo "out_shift_mv = $&shift_mv"
if abs(v(xn) - v(xp)) > 10m | abs(v(out) - v(vcm)) > 100m | abs(v(xp) - v(vcm)) > 100m
  echo "error: loop off its linear point"
  quit 1
end

ac dec 20 1 3k
let gain = vdb(out)
meas ac gain_db find gain at=20
let level = gain_db - 3
meas ac f_high_hz when gain=level fall=1
.endc
.end
