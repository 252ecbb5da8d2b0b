band measurement: gain 100 between first-order corners at 0.5 Hz and 150 Hz
vin in 0 dc 0 ac 1
chp in hp 1u
rhp hp 0 318309.886
egain amp 0 hp 0 100
rlp amp out 1k
clp out 0 1.0610330e-6
.control
ac dec 40 1u 10k
let band_ref_hz = 20
source bench/measure/band.ctl
.endc
.end
