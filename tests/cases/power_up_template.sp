* power-up measurement on known levels: vcm at 0.8 V from 0.1 ms, out within 10 mV of vcm from
* 1.2 ms, xp within 5 mV of its level at the release from 2.0 ms, xn within 0.1 mV of xp from
* 2.5 ms, settle released at 3 ms; vcm is 0.45 vdd at vdd = 1.78 V; every node starts at 0 V
* unless a test sets its start level
vvcm vcm 0 pwl(0 {vcm0} 0.1m 0.8)
vvdd vdd 0 dc {vdd}
vout out 0 pwl(0 {out0} 0.2m 0.5 1.2m 0.79 1.3m {out_at} 3m {out_at} 3.1m {out_after} 8m {out_after})
vxp x_p 0 pwl(0 {xp0} 0.5m 0.7 2.0m 0.795 2.1m 0.8 3m 0.8 3.1m {xp_after} 8m {xp_after})
vgap gap 0 pwl(0 {gap0} 0.2m 0.5m 2.5m 0.1m 2.6m {gap_at} 8m {gap_at})
bxn x_n 0 v = v(x_p) + {sign}*v(gap)
r1 vcm 0 1k
r2 out 0 1k
r3 x_p 0 1k
.control
tran 10u 8m 0 10u
let pu_out = v(out) - v(vcm)
let pu_xp = v(x_p)
let pu_xn = v(x_n)
let pu_vcm = v(vcm) - 0.45*v(vdd)
let pu_out_node = v(out)
let pu_vcm_node = v(vcm)
let pu_release = 3m
let pu_end = 8m
source bench/measure/power_up.ctl
.endc
.end
