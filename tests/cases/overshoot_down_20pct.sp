overshoot measurement: 10 mV step down at 1 ms dipping 2 mV beyond its final level, 20 percent
vsig sig 0 pwl(0 0.81 1m 0.81 1.1m 0.798 2m 0.8 12m 0.8)
rload sig 0 1meg
.control
tran 10u 13m 0 10u
let os_signal = v(sig)
let os_before_at = 0.99m
let os_step_at = 1m
let os_final_at = 12m
let os_least_step = 1m
set os_step_figure = amp_step_mv
set os_figure = amp_overshoot_pct
source bench/measure/overshoot.ctl
.endc
.end
