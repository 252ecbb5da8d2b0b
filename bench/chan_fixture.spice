* tester fixture around ember_chan
* Femtoampere currents hold xp and xn, so abstol is far below the default. The op then
* needs more iterations than the default allows.
.options abstol=1e-17 itl1=1000
.include bench/tester_pins.spice

* settle through the tester's 10 kohm
rsettle settled settle 10k

* electrodes
rep ep inp 10k
ren en inn 10k

xchan vdd 0 inp inn out ibias t0 t1 t2 t3 c0 c1 settle vcm ember_chan

* next stage
cload out 0 1p

.nodeset v(xchan.xp)={0.45*vdd} v(xchan.xn)={0.45*vdd} v(out)={0.45*vdd} v(vcm)={0.45*vdd}
+ v(xchan.welln)={0.45*vdd} v(xchan.wellp)={0.45*vdd}
