* blk_cmref: common-mode reference level, currents, supply-step response and noise
.options abstol=1e-18 sparse

* Supply with a 50 mV step and a 1 us edge
vdd vdd 0 dc {vdd} ac 1 pwl(0 {vdd} 100u {vdd} 101u {vdd+0.05})
vsup vdd vddc 0

* Bias DAC as the source of vbn, at code 5 with the nominal bench current
ibench vdd ibias 50n
xdac vdd 0 ibias vdd 0 vdd 0 ib vbn ember_dac
xload ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reference and its channel load
xcm vddc 0 vbn vcm ember_cmref
cload vcm 0 200f

* Divider current, from a second copy with its follower off
* The extracted cell renames its devices, so no device current is read. With vbn on vss the
* copy's tail is off, and its supply current is its divider's alone.
vsupdiv vdd vddd 0
xdiv vddd 0 0 0 ember_cmref

* Divider thermal noise
* ngspice turns the body of res_xhigh_po into a behavioural resistor, which makes no noise. We inject
* the missing 4kT/Rth at the tap from a dummy resistor through a unity current mirror; rdn is set to
* the divider's Thevenin resistance once the operating point is known, and carries no DC current.
rdn dn 0 1e15
vdn dn 0 0
fdn 0 xcm.vref vdn 1

.include circuit/ember_dac.spice
.include circuit/ember_cmref.spice

.save v(vdd) v(vcm) v(vbn) v(xcm.vref) v(xcm.tail) v(xcm.dl) i(vsup) i(vsupdiv)
+ v(xdiv.vref) v(xdiv.rt1) v(xdiv.rb8) v(xcm.rt1) v(xcm.rt5) v(xcm.rt10) v(xcm.rb1) v(xcm.rb4) v(xcm.rb8) onoise_spectrum onoise_total

.control
let vcm_v = 0
let vsupply = 0
let idiv = 0
let ifollow = 0
let vtap = 0
let rth = 0
let div_expect = 0
let div_ratio = 0
let before = 0
let step = 0

* Operating point
op
let vsupply = v(vdd)
let vcm_v = v(vcm)
let idiv = i(vsupdiv)
let ifollow = i(vsup) - idiv
let vtap = v(xcm.vref)
print v(xcm.rt1) v(xcm.rt5) v(xcm.rt10) v(xcm.vref) v(xcm.rb1) v(xcm.rb4) v(xcm.rb8) v(xcm.tail) v(xcm.dl)
print v(xdiv.rt1) v(xdiv.vref) v(xdiv.rb8)
if v(xcm.rt1) > vsupply or v(xcm.rb8) < 0 or v(xcm.rt1) < v(xcm.rt10) or v(xcm.rb1) < v(xcm.rb8)
  echo "error: divider operating point absurd"
  quit 1
end
if v(xdiv.rt1) > vsupply or v(xdiv.rb8) < 0 or v(xdiv.rt1) < v(xdiv.vref) or v(xdiv.vref) < v(xdiv.rb8)
  echo "error: divider operating point absurd"
  quit 1
end
if idiv < 30n or idiv > 150n
  echo "error: divider current off its point"
  quit 1
end
if abs(v(xcm.vref) - 0.45 * vsupply) > 0.02 or abs(v(xdiv.vref) - 0.45 * vsupply) > 0.02
  echo "error: divider tap off 0.45 vdd"
  quit 1
end
if ifollow < 10n or ifollow > 200n or abs(vcm_v - 0.45 * vsupply) > 0.05
  echo "error: follower off its point"
  quit 1
end
echo "vcm_v = $&vcm_v"
let x = 1000 * (vcm_v - 0.45 * vsupply)
echo "vcm_err_mv = $&x"
let x = idiv * 1e9
echo "idiv_na = $&x"
let x = ifollow * 1e9
echo "ifollow_na = $&x"

* Divider noise at its tap, from the model alone and then with the injection
let rth = (vsupply - vtap) * vtap / (vsupply * idiv)
let div_expect = sqrt(4 * 1.38e-23 * 300 * rth)
noise v(xcm.vref) vdd dec 10 10 10
let x = 100 * noise1.onoise_spectrum / div_expect
echo "div_model_noise_pct = $&x"
alter rdn = $&rth
noise v(xcm.vref) vdd dec 10 10 10
let div_ratio = noise2.onoise_spectrum / div_expect
if div_ratio < 0.8 or div_ratio > 1.25
  echo "error: divider noise at the tap is not 4kTR"
  quit 1
end
let x = noise2.onoise_spectrum * 1e9
echo "div_noise_10hz_nvrthz = $&x"

* Noise at vcm
noise v(vcm) vdd dec 10 1 100k
let x = noise3.onoise_spectrum[0] * 1e9
echo "vcm_noise_1hz_nvrthz = $&x"
let x = noise3.onoise_spectrum[10] * 1e9
echo "vcm_noise_10hz_nvrthz = $&x"

* 50 mV supply step, overshoot against the level 190 us later
tran 0.1u 300u
let before = v(vcm)[0]
meas tran vcm_final_v find v(vcm) at=290u
meas tran vcm_peak_v max v(vcm) from=100u to=290u
let step = vcm_final_v - before
if step < 0.01 or step > 0.035
  echo "error: vcm does not follow the supply step"
  quit 1
end
let x = 100 * (vcm_peak_v - vcm_final_v) / step
echo "cmref_overshoot_pct = $&x"
.endc
.end
