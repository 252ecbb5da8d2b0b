EMBER-SCALP ota: open-loop DC gain of the drawn core's OTA with the bias DAC and the reference
.include circuit/ember_core.spice
.include circuit/ember_wells.spice
.include circuit/ember_dac.spice
.include circuit/ember_cmref.spice

vsupply vdd 0 dc {vdd}
.include bench/tester_pins.spice
xdac vdd 0 ibias t0 t1 t2 t3 ib vbn ember_dac
xcmref vdd 0 vbn vcm ember_cmref

* xp on vcm, xn offset from it by the swept source
* The core's xp and xn ports are driven, so its OTA runs open with the channel's own CL, Cf,
* feedback networks and wiring on out. With kfb = 1 the bench closes a unity loop to find the
* input offset; with kfb = 0 the OTA is open and the sweep starts from that offset.
.param kfb = 1
vdelta delta 0 dc 0
bxn xn 0 v = v(vcm) + v(delta) + kfb*(v(out) - v(vcm))
vxp xp vcm dc 0
rep vcm inp 10k
ren vcm inn 10k
vsettle settle 0 dc 0
xcore vdd 0 inp inn xp xn out vcm ib settle c0 c1 wellp welln ember_core
xwells wellp welln 0 ember_wells
cload out 0 1p

* Newton's start and its iteration limits
* At ss_cold the op with the default 100 iterations failed gmin and source stepping even from
* nodesets on every node of a settled power-up, and its transient op left vcm at 50 mV; with
* 1000 iterations it converges from these two nodesets alone. itl2 gives the sweep's points the same.
.options itl1=1000 itl2=1000
.nodeset v(vcm)={0.45*vdd} v(out)={0.45*vdd}

* Tail replica for its saturation voltage
* The extracted core has no named devices, so a kit device with the tail's size, gate on ib
* and drain on the tail's own net gives Vdsat at the tail's bias.
btail rd 0 v = v(xcore.xota_tail)
xrep rd ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98

.control
* Operating point in the unity loop
* At ss_cold the first solver's op fell back to the transient op and landed with vcm at 50 mV.
* As in the channel decks, the op is tried with Sparse 1.3, then with KLU from a reset circuit,
* and the first one that passes the shared linear-point check is kept. In the unity loop xn
* follows out and xp sits on vcm, so the check holds out within 10 mV of vcm and vcm at
* 0.45 vdd.
set op_xn = xn
set op_xp = xp
let op_try = 0
let op_ok = 0
while op_try < 2 & op_ok = 0
  if op_try = 1
    reset
    option klu
  end
  op
  source bench/measure/linear_check.ctl
  let op_try = op_try + 1
end
if op_ok = 0
  echo "error: unity loop off its linear point with both solvers"
  quit 1
end
let margin = (v(vdd) - v(xcore.xota_tail) - abs(@m.xrep.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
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
if op_try = 2
  option klu
end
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
