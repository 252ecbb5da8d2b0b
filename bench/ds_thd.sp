EMBER-SCALP datasheet: THD of 4 mVpp differential at 10 Hz, short record
.include circuit/ember_chan.spice
.include bench/chan_fixture.spice
.param fsig = 10
.param amp = 1m

vsupply vdd 0 dc {vdd}
vsettle settled 0 dc 0
vep ep 0 dc {0.45*vdd} sin({0.45*vdd} {amp} {fsig} 0 0 0)
ven en 0 dc {0.45*vdd} sin({0.45*vdd} {amp} {fsig} 0 0 180)
.save v(out) v(vcm) v(xn) v(xp) v(vdd)

.control
* operating point: Sparse 1.3, then KLU from a reset circuit, as in bench/ac.sp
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

tran 50u 0.5 0 100u
linearize v(out) v(vcm)

* three periods after two; the output's mean is still moving at the hot corners
let thd_freq = 10
let thd_from = 0.2
let thd_to = 0.5
source bench/measure/thd.ctl
meas tran vcm_mean avg v(vcm) from=0.2 to=0.5
let shift = (thd_mean - vcm_mean)*1000
echo "out_shift_mv = $&shift"
.endc
.end
