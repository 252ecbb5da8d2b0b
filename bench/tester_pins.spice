* tester's bench current and trim pins
.param trim_code = 5
.param coarse_code = 1
.param ibench = 50n

* bench current, drawn from vdd so that it counts in the supply current
ibench vdd ibias dc {ibench}

* trim pins through the tester's 10 kohm
vt0 t0d 0 dc {vdd*(trim_code - 2*floor(trim_code/2))}
vt1 t1d 0 dc {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vt2 t2d 0 dc {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vt3 t3d 0 dc {vdd*floor(trim_code/8)}
rt0 t0d t0 10k
rt1 t1d t1 10k
rt2 t2d t2 10k
rt3 t3d t3 10k

* coarse CL pins through the tester's 10 kohm; the nominal setting is c = 1
vc0 c0d 0 dc {vdd*(coarse_code - 2*floor(coarse_code/2))}
vc1 c1d 0 dc {vdd*floor(coarse_code/2)}
rc0 c0d c0 10k
rc1 c1d c1 10k
