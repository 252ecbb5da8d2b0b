tone measurement: 50 mV peak at +30 degrees against a 0.5 mV peak input, 40 dB
vout out 0 sin(0.81 50m 10 0 0 30)
rload out 0 1meg
.control
tran 50u 0.5 0 100u
linearize v(out)
let tone_freq = 10
let tone_from = 0.2
let tone_to = 0.5
let tone_peak = 0.5m
source bench/measure/tone.ctl
.endc
.end
