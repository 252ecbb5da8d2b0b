EMBER-SCALP blk_ota_dc: open-loop DC gain of the OTA alone, from nodes and sources only
.param iib = 200n
.include circuit/ember_ota.spice

vsupply vdd 0 dc {vdd}
vcm cm 0 dc {0.45*vdd}
iib ib 0 dc {iib}

* inp on vcm, inn offset from it by the swept source
* With kfb = 1 a unity loop finds the input offset; with kfb = 0 the OTA is open and the
* sweep starts from that offset.
.param kfb = 1
vdelta delta 0 dc 0
binn inn 0 v = v(cm) + v(delta) + kfb*(v(out) - v(cm))
xota vdd 0 cm inn out ib ember_ota
cload out 0 27p

.control
op
let offset = v(out) - v(cm)
let offset_mv = offset*1000
echo "input_offset_mv = $&offset_mv"
let idd_na = -i(vsupply)*1e9
echo "idd_na = $&idd_na"

* Five points 1 uV apart about the offset span the linear region, so the slope is a
* central difference.
alterparam kfb = 0
reset
let lower = offset - 2u
let upper = offset + 2u
dc vdelta $&lower $&upper 1u
let vout = v(out)
let centre = vout[2] - v(cm)[2]
if abs(centre) > 50m
  echo "error: open-loop output more than 50 mV from vcm at the offset point"
  quit 1
end
let slope = abs(vout[3] - vout[1])/2u
let gain = 20*log10(slope)
echo "gain_db = $&gain"
.endc
.end
