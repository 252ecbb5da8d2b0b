EMBER-SCALP tran: 10 Hz, 1 mVpp differential through 10 kohm electrodes
.include circuit/ember_chan.spice
.include bench/chan_fixture.spice
.param fsig = 10
.param amp = 0.25m

vsupply vdd 0 dc {vdd}
vsettle settled 0 dc 0
vep ep 0 dc {0.45*vdd} sin({0.45*vdd} {amp} {fsig} 0 0 0)
ven en 0 dc {0.45*vdd} sin({0.45*vdd} {amp} {fsig} 0 0 180)
.save v(out) v(vcm) v(xn) v(xp) v(vdd)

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

tran 50u 0.5 0 100u
linearize v(out)

* three periods after two of settling; 1 mVpp differential is 0.5 mV peak
let tone_freq = 10
let tone_from = 0.2
let tone_to = 0.5
let tone_peak = 0.5m
source bench/measure/tone.ctl
.endc
.end
