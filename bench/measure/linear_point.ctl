*ng_script
* stop when the loop is off its linear point, which is also how a failed op shows
let lp_xn = v(xchan.xn)
let lp_xp = v(xchan.xp)
let lp_out = v(out)
let lp_vcm = v(vcm)
if abs(lp_xn - lp_xp) > 10m
  echo "error: loop off its linear point, |xn - xp| above 10 mV"
  quit 1
end
if abs(lp_out - lp_vcm) > 100m
  echo "error: loop off its linear point, out more than 100 mV from vcm"
  quit 1
end
if abs(lp_xp - lp_vcm) > 100m
  echo "error: loop off its linear point, xp more than 100 mV from vcm"
  quit 1
end
