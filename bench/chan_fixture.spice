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

xchan vdd 0 inp inn out ibias t0 t1 t2 t3 c0 c1 settle vcm xp xn wellp welln ember_chan

* pseudoresistor wells' junctions to the substrate, which the layout does not extract
xwells wellp welln 0 ember_wells

* next stage
cload out 0 1p

.nodeset v(xp)={0.45*vdd} v(xn)={0.45*vdd} v(out)={0.45*vdd} v(vcm)={0.45*vdd}
+ v(welln)={0.45*vdd} v(wellp)={0.45*vdd}
