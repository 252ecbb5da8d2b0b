EMBER-SCALP tran: 10 Hz, 1 mVpp differential through 10 kohm electrodes
.include circuit/ember_chan.spice
.include bench/chan_fixture.spice
.param fsig = 10
.param amp = 0.25m

vsupply vdd 0 dc {vdd}
vsettle settled 0 dc 0
vep ep 0 dc {0.45*vdd} sin({0.45*vdd} {amp} {fsig} 0 0 0)
ven en 0 dc {0.45*vdd} sin({0.45*vdd} {amp} {fsig} 0 0 180)
.save v(out) v(vcm) v(xchan.xn) v(xchan.xp)

.control
op
source bench/measure/linear_point.ctl

tran 50u 0.5 0 100u
linearize v(out)

* three periods after two of settling; 1 mVpp differential is 0.5 mV peak
let tone_freq = 10
let tone_from = 0.2
let tone_to = 0.5
let tone_peak = 0.5m
source bench/measure/tone.ctl
.endc
.end
