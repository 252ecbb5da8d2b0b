overshoot measurement on a flat signal: must stop with an error
vsig sig 0 dc 0.81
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
