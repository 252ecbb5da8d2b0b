THD measurement: no node named out, so no figure
vfund a 0 sin(0.8 100m 10 0 0 0)
rload a 0 1meg
.control
tran 50u 0.5 0 100u
let thd_freq = 10
let thd_from = 0.2
let thd_to = 0.5
source bench/measure/thd.ctl
.endc
.end
