EMBER-SCALP blk_chan: closed-loop gain of the whole macro at 20 Hz
.include circuit/ember_chan.spice
.include bench/chan_fixture.spice

vsupply vdd 0 dc {vdd}
vsettle settled 0 dc 0
vep ep 0 dc {0.45*vdd}
ven en 0 dc {0.45*vdd} ac 1

.control
* Operating point at the loop's linear point, Sparse 1.3 first and KLU from a reset second,
* as in the ac deck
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
let shift = (v(out) - v(vcm))*1000
echo "out_shift_mv = $&shift"

* band from 1 Hz: the gain at 20 Hz and the upper corner
ac dec 20 1 10k
let gain = vdb(out)
meas ac gain_db find gain at=20
let level = gain_db - 3
meas ac f_high_hz when gain=level fall=1
.endc
.end
