*ng_script
* power-up with settle held: when xp and out settled, and where they stand after the release
* Inputs: pu_out (out - vcm), pu_xp, pu_xn, pu_vcm (vcm - 0.45 vdd), pu_out_node (out),
* pu_vcm_node (vcm), pu_release and pu_end, every time counted from t = 0, with the run ending
* at pu_end.
* The loop carries xp - xn at the release to out times (Cin + Cf)/Cf = 101, so xn has to be
* within 0.1 mV of xp by then; xn_xp_settle_ms says when it was.
let pu_xp_at = -1
let pu_xp_end = -1
let pu_out_at = 1
let pu_out_end = 1
meas tran pu_xp_at find pu_xp at=$&pu_release
meas tran pu_xp_end find pu_xp at=$&pu_end
meas tran pu_out_at find pu_out at=$&pu_release
meas tran pu_out_end find pu_out at=$&pu_end
if pu_xp_at lt 0 | pu_xp_end lt 0
  echo "error: power_up: no xp level at the release or at the end"
  quit 1
end

* start: a chip that was off has xp, xn, out and vcm at 0 V at the run's first point; each
* starts failed, so a level that cannot be read fails too
let pu_start_xp = 1
let pu_start_xn = 1
let pu_start_out = 1
let pu_start_vcm = 1
let pu_start_xp = abs(pu_xp[0])
let pu_start_xn = abs(pu_xn[0])
let pu_start_out = abs(pu_out_node[0])
let pu_start_vcm = abs(pu_vcm_node[0])
if pu_start_xp gt 10m | pu_start_xn gt 10m | pu_start_out gt 10m | pu_start_vcm gt 10m
  echo "error: power_up: xp, xn, out or vcm more than 10 mV from 0 V at the run's first point"
  quit 1
end

* held: the last time each left its band before the release
if abs(pu_out_at) gt 10m
  echo "error: power_up: out still more than 10 mV from vcm when settle is released"
  quit 1
end
let pu_xp_error = abs(pu_xp - pu_xp_at)
let pu_out_error = abs(pu_out)
let pu_inputs_error = abs(pu_xn - pu_xp)
let pu_inputs_at = 1
meas tran pu_inputs_at find pu_inputs_error at=$&pu_release
if pu_inputs_at gt 0.1m
  echo "error: power_up: xn more than 0.1 mV from xp when settle is released"
  quit 1
end
let pu_xp_settled = -1
let pu_out_settled = -1
let pu_inputs_settled = -1
meas tran pu_xp_settled when pu_xp_error=5m cross=last from=0 to=$&pu_release
meas tran pu_out_settled when pu_out_error=10m cross=last from=0 to=$&pu_release
meas tran pu_inputs_settled when pu_inputs_error=0.1m cross=last from=0 to=$&pu_release
if pu_xp_settled le 0 | pu_out_settled le 0 | pu_inputs_settled le 0
  echo "error: power_up: xp, out or xn - xp never entered its band before the release"
  quit 1
end
let xp_settle_ms = pu_xp_settled*1000
let out_settle_ms = pu_out_settled*1000
let xn_xp_settle_ms = pu_inputs_settled*1000
echo "xp_settle_ms = $&xp_settle_ms"
echo "out_settle_ms = $&out_settle_ms"
echo "xn_xp_settle_ms = $&xn_xp_settle_ms"

* released: out against vcm, and how far xp moved
let out_vcm_mv = pu_out_end*1000
let xp_shift_mv = (pu_xp_end - pu_xp_at)*1000
echo "out_vcm_mv = $&out_vcm_mv"
echo "xp_shift_mv = $&xp_shift_mv"
if abs(pu_out_end) gt 10m
  echo "error: power_up: out more than 10 mV from vcm after the release"
  quit 1
end
if abs(pu_xp_end - pu_xp_at) gt 5m
  echo "error: power_up: xp moved by more than 5 mV after the release"
  quit 1
end

* The loop follows a collapsed reference, so vcm gets the linear-point check's own window.
let pu_vcm_end = 1
let pu_vcm_end = pu_vcm[length(pu_vcm) - 1]
if abs(pu_vcm_end) gt 20m
  echo "error: power_up: vcm $&pu_vcm_end V from 0.45 vdd at the end"
  quit 1
end
