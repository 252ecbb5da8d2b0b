*ng_script
* op_ok is 1 when the loop is at its linear point: vcm within 20 mV of 0.45 v(vdd), |xn - xp|
* within 10 mV, and out and xp within 100 mV of vcm. The vcm term catches a failed op in which
* the reference itself collapsed and the loop followed it. The deck names its floating nodes in op_xn and op_xp. A failed op
* lands off the point without an error, so this is also the check that the op was found.
* op_ok starts at 0, so a node that cannot be read leaves it there.
let op_ok = 0
let lp_xn = v($op_xn)
let lp_xp = v($op_xp)
let lp_out = v(out)
let lp_vcm = v(vcm)
let lp_vdd = v(vdd)
let lp_off = (abs(lp_vcm - 0.45*lp_vdd) gt 20m) | (abs(lp_xn - lp_xp) gt 10m) | (abs(lp_out - lp_vcm) gt 100m) | (abs(lp_xp - lp_vcm) gt 100m)
if lp_off = 0
  let op_ok = 1
else
  echo "note: op off the linear point: xn $&lp_xn xp $&lp_xp out $&lp_out vcm $&lp_vcm vdd $&lp_vdd"
end
