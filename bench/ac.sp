EMBER-SCALP ac: midband gain, lower and upper corners
.include circuit/ember_chan.spice
.include bench/chan_fixture.spice

vsupply vdd 0 dc {vdd}
vsettle settled 0 dc 0
vep ep 0 dc {0.45*vdd}
ven en 0 dc {0.45*vdd} ac 1

.control
* Operating point at the loop's linear point
* The femtoampere nodes make the op badly conditioned: at some supply and temperature points
* one solver fails gmin and source stepping and its transient op lands far off the linear
* point. The op is tried with Sparse 1.3, then with KLU from a reset circuit, and the first one
* at the point is kept, so the analyses after it run with that solver. The loop sits in the
* deck itself, because an option set inside a sourced script does not reach the reset circuit.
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
  echo "error: loop off its linear point with both solvers"
  quit 1
end
let xn = v(xn)
let xp = v(xp)
let vo = v(out)
let cm = v(vcm)
echo "out_dc_v = $&vo"
echo "xn_dc_v = $&xn"
echo "xp_dc_v = $&xp"
echo "vcm_v = $&cm"
let shift = (vo - cm)*1000
echo "out_shift_mv = $&shift"

* sweep from 1 uHz, because the cold corners put f_low at millihertz or below
ac dec 20 1u 10k
let band_ref_hz = 20
source bench/measure/band.ctl

* R of the feedback pseudoresistor at its own operating point, from f_low and the nominal Cf
let rp = 1/(2*pi*f_low_hz*400f)/1e12
echo "r_pseudo_tohm = $&rp"
.endc
.end
