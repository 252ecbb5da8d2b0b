EMBER-SCALP power: supply ramp, fast settle, then the mean supply current
.include circuit/ember_chan.spice
.include bench/chan_fixture.spice

* supply ramps from 0 in 10 us, settle follows it and falls at 1 ms
vsupply vdd 0 pwl(0 0 10u {vdd})
vsettle settled 0 pwl(0 0 10u {vdd} 1m {vdd} 1.001m 0)
vep ep 0 dc {0.45*vdd}
ven en 0 dc {0.45*vdd}
.save v(xp) v(xn) v(out) v(vcm) i(vsupply)

.control
tran 2u 21m 0 20u uic
meas tran xp_final find v(xp) at=21m
meas tran xp_start find v(xp) at=11m
meas tran out_final find v(out) at=21m
meas tran vcm_final find v(vcm) at=21m
let drift = abs(xp_final - xp_start)*1000
echo "xp_drift_mv = $&drift"
if drift > 5
  echo "error: xp still moving by more than 5 mV over the current window"
  quit 1
end
if abs(out_final - vcm_final) > 100m
  echo "error: out more than 100 mV from vcm after settling"
  quit 1
end
let xp_error = abs(v(xp) - xp_final)
meas tran xp_settle_s when xp_error=5m cross=last
let settle_ms = xp_settle_s*1000
echo "xp_settle_ms = $&settle_ms"
meas tran idd_mean avg i(vsupply) from=11m to=21m
let idd = -idd_mean*1e6
echo "idd_ua = $&idd"
.endc
.end
