band measurement on a low-pass alone: no lower corner, must print no f_low_hz
vin in 0 dc 0 ac 1
egain amp 0 in 0 100
rlp amp out 1k
clp out 0 1.0610330e-6
.control
ac dec 40 1u 10k
let band_ref_hz = 20
source bench/measure/band.ctl
.endc
.end
