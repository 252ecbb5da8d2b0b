* tester fixture around ember_chan
* Femtoampere currents hold xp and xn, so abstol is far below the default. The op then
* needs more iterations than the default allows.
.options abstol=1e-17 itl1=1000
.param trim_code = 5
.param ibench = 50n

* bench current, drawn from vdd so that it counts in the supply current
ibench vdd ibias dc {ibench}

* trim pins and settle through the tester's 10 kohm
vt0 t0d 0 dc {vdd*(trim_code - 2*floor(trim_code/2))}
vt1 t1d 0 dc {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vt2 t2d 0 dc {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vt3 t3d 0 dc {vdd*floor(trim_code/8)}
rt0 t0d t0 10k
rt1 t1d t1 10k
rt2 t2d t2 10k
rt3 t3d t3 10k
rsettle settled settle 10k

* electrodes
rep ep inp 10k
ren en inn 10k

xchan vdd 0 inp inn out ibias t0 t1 t2 t3 settle vcm ember_chan

* next stage
cload out 0 1p

.nodeset v(xchan.xp)={0.45*vdd} v(xchan.xn)={0.45*vdd} v(out)={0.45*vdd} v(vcm)={0.45*vdd}
+ v(xchan.xpseudon.mid)={0.45*vdd} v(xchan.xpseudop.mid)={0.45*vdd}
