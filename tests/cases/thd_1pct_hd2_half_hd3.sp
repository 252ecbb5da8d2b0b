THD measurement: 100 mV at 10 Hz with 1 mV at 20 Hz and 0.5 mV at 30 Hz on 0.8 V, 1.118 %
vfund a 0 sin(0.8 100m 10 0 0 0)
vhd2 b a sin(0 1m 20 0 0 40)
vhd3 out b sin(0 0.5m 30 0 0 -70)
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
