EMBER-SCALP ota: open-loop DC gain with the bias DAC and the reference
.include circuit/ember_ota.spice
.include circuit/ember_dac.spice
.include circuit/ember_cmref.spice

vsupply vdd 0 dc {vdd}
.include bench/tester_pins.spice
xdac vdd 0 ibias t0 t1 t2 t3 ib vbn ember_dac
xcmref vdd 0 vbn vcm ember_cmref

* inp on vcm, inn offset from it by the swept source
* With kfb = 1 the bench closes a unity loop to find the input offset; with kfb = 0 the
* OTA is open and the sweep starts from that offset.
.param kfb = 1
vdelta delta 0 dc 0
binn inn 0 v = v(vcm) + v(delta) + kfb*(v(out) - v(vcm))
xota vdd 0 vcm inn out ib ember_ota

* CL (26 pF) and Cf (200 fF) of the channel, and the next stage
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=113.87 l=113.87
xcf out inn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cload out 0 1p

.control
op
let margin = (v(vdd) - v(xota.tail) - abs(@m.xota.xtail0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo "tail_margin_mv = $&margin"
let cm = v(vcm)
echo "vcm_v = $&cm"

* The closed-loop point sits within 1/A of the offset, so five points 1 uV apart
* span the linear region and the slope is a central difference.
let offset = v(out) - cm
let offset_mv = offset*1000
echo "input_offset_mv = $&offset_mv"
alterparam kfb = 0
reset
let lower = offset - 2u
let upper = offset + 2u
dc vdelta $&lower $&upper 1u
let vout = v(out)
let centre = vout[2] - v(vcm)[2]
if abs(centre) > 50m
  echo "error: open-loop output more than 50 mV from vcm at the offset point"
  quit 1
end
let slope = abs(vout[3] - vout[1])/2u
let gain = 20*log10(slope)
echo "gain_db = $&gain"
.endc
.end
