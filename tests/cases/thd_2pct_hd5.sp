THD measurement: 50 mV at 10 Hz with 1 mV at 50 Hz on 0.7 V, 2 %
vfund a 0 sin(0.7 50m 10 0 0 0)
vhd5 out a sin(0 1m 50 0 0 90)
rload out 0 1meg
.control
tran 50u 0.5 0 100u
linearize v(out)
let thd_freq = 10
let thd_from = 0.2
let thd_to = 0.5
source bench/measure/thd.ctl
.endc
.end
