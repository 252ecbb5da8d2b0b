tone measurement with no node out: must print no figure
vsig sig 0 sin(0.81 50m 10)
rload sig 0 1meg
.control
tran 50u 0.5 0 100u
linearize v(sig)
let tone_freq = 10
let tone_from = 0.2
let tone_to = 0.5
let tone_peak = 0.5m
source bench/measure/tone.ctl
.endc
.end
