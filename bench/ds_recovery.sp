EMBER-SCALP datasheet: recovery from a 50 mV electrode step with settle pulsed
.include circuit/ember_chan.spice
.include bench/chan_fixture.spice

* 50 mV on the inp electrode at 5 ms, 1 us edges. An overload detector is taken to assert
* settle 100 us later and to hold it for 1 ms, so the output rails before it recovers.
vsupply vdd 0 dc {vdd}
vsettle settled 0 pwl(0 0 5.1m 0 5.101m {vdd} 6.1m {vdd} 6.101m 0)
vep ep 0 pwl(0 {0.45*vdd} 5m {0.45*vdd} 5.001m {0.45*vdd+50m})
ven en 0 dc {0.45*vdd}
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

tran 10u 50m 0 20u
let offset = v(out) - v(vcm)
meas tran peak_v max offset from=5m to=5.1m
meas tran after_v find offset at=50m
let peak = peak_v*1000
let after = after_v*1000
echo "step_peak_mv = $&peak"
echo "out_after_mv = $&after"

* back within 10 mV of vcm, counted from the step
let distance = abs(offset)
meas tran back_s when distance=10m cross=last
let recovery = (back_s - 5m)*1000
echo "recovery_ms = $&recovery"
.endc
.end
