* Loading the EMBER-SCALP channel's Verilog-A model in plain ngspice: the model in place of
* the transistor channel, with the same 14 pins, and its gain and noise at one trim setting.
* From the project's root, after `make model` (which compiles build/model/ember_chan.osdi):
*     ngspice -b model/example.sp
* The model's parameters default to the tt figures in model/ember_chan_defaults.vams. To
* set one for a run, give it on the .model line, e.g. ".model ember_chan_model ember_chan_va cf=0.42p".

.param vdd=1.8
.include model/ember_chan.spice

* supply, bench current and trim pins: code 5 (t0 and t2 high), coarse setting c = 1 (c0 high)
vsupply vdd 0 dc {vdd}
ibench vdd ibias dc 50n
vt0 t0 0 dc {vdd}
vt1 t1 0 dc 0
vt2 t2 0 dc {vdd}
vt3 t3 0 dc 0
vc0 c0 0 dc {vdd}
vc1 c1 0 dc 0
vsettle settle 0 dc 0

* electrodes of 10 kohm, driven differentially about 0.45 vdd
vep ep 0 dc {0.45*vdd} ac 0.5
ven en 0 dc {0.45*vdd} ac -0.5
rep ep inp 10k
ren en inn 10k

xchan vdd 0 inp inn out ibias t0 t1 t2 t3 c0 c1 settle vcm xp xn wellp welln ember_chan
cload out 0 1p

* the inputs sit on femtoampere currents: a small abstol, and a start at the common mode
.options abstol=1e-17 itl1=1000
.nodeset v(xp)={0.45*vdd} v(xn)={0.45*vdd} v(out)={0.45*vdd} v(vcm)={0.45*vdd}

.control
pre_osdi build/model/ember_chan.osdi
op
print v(out) v(vcm)
ac dec 20 0.001 10k
meas ac gain_db max vdb(out)
let corner = gain_db - 3
meas ac f_high when vdb(out)=corner fall=last
noise v(out) vep dec 20 0.5 150
setplot noise2
print inoise_total
.endc
.end
