* linear point check on nodes held by sources: xn {xn}, xp {xp}, out {out}, vcm {vcm}, vdd {vdd}
vvdd vdd 0 dc {vdd}
vxn x_n 0 dc {xn}
vxp x_p 0 dc {xp}
vout out 0 dc {out}
vvcm vcm 0 dc {vcm}
r1 x_n 0 1k
r2 x_p 0 1k
.control
op
set op_xn = x_n
set op_xp = x_p
source bench/measure/linear_check.ctl
echo "op_ok = $&op_ok"
.endc
.end
