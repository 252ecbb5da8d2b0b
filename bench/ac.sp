EMBER-SCALP ac: midband gain, lower and upper corners
.include circuit/ember_chan.spice
.include bench/chan_fixture.spice

vsupply vdd 0 dc {vdd}
vsettle settled 0 dc 0
vep ep 0 dc {0.45*vdd}
ven en 0 dc {0.45*vdd} ac 1

.control
op
let xn = v(xchan.xn)
let xp = v(xchan.xp)
let vo = v(out)
let cm = v(vcm)
echo "out_dc_v = $&vo"
echo "xn_dc_v = $&xn"
echo "xp_dc_v = $&xp"
echo "vcm_v = $&cm"
let shift = (vo - cm)*1000
echo "out_shift_mv = $&shift"
source bench/measure/linear_point.ctl

* sweep from 1 uHz, because the cold corners put f_low at millihertz or below
ac dec 20 1u 10k
let band_ref_hz = 20
source bench/measure/band.ctl

* R of the feedback pseudoresistor at its own operating point, from f_low and the nominal Cf
let rp = 1/(2*pi*f_low_hz*200f)/1e12
echo "r_pseudo_tohm = $&rp"
.endc
.end
