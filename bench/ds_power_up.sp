EMBER-SCALP datasheet: power-up from 0 V, with the bench current, trim pins and settle rising with vdd
.include circuit/ember_chan.spice
.include bench/chan_fixture.spice

* A chip that was off: every node starts at 0 V. Under uic the fixture's nodesets would be the
* starting voltages, so the nodes that it names are given 0 V here, which takes precedence.
.ic v(xp)=0 v(xn)=0 v(out)=0 v(vcm)=0 v(welln)=0 v(wellp)=0

* vdd and settle rise from 0 in 10 us; settle is released by the control section below. The
* electrodes stay at 0 V, a body at vss, which the AC-coupled inputs allow.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsettle settled 0 dc 0
vep ep 0 dc 0
ven en 0 dc 0
.save v(xp) v(xn) v(out) v(vcm) v(vdd)

.control
* The hold runs from the end of the ramp. It is about twice the slowest settling of xn onto xp
* that was run: 1.96 ms from the start of the ramp, at ss_cold with a 0.7 x bench current.
let ramp = 10u
let hold = 4m
let release = ramp + hold
let release_done = release + 1u
let end_time = release + 5m
let vdd_level = @vsupply[dc]

* The fixture's bench current and trim pins are DC sources, which a transient from uic would
* hold from t = 0. Their levels are read back and ramped with vdd, so the DAC's gates start
* to charge only as vdd rises.
foreach name ibench vt0 vt1 vt2 vt3 vc0 vc1
  let level = @{$name}[dc]
  alter @{$name}[pwl] = [ 0 0 $&ramp $&level ]
end
alter @vsettle[pwl] = [ 0 0 $&ramp $&vdd_level $&release $&vdd_level $&release_done 0 ]

tran 2u $&end_time 0 20u uic
let hold_ms = hold*1000
echo "hold_ms = $&hold_ms"
let pu_out = v(out) - v(vcm)
let pu_xp = v(xp)
let pu_xn = v(xn)
let pu_vcm = v(vcm) - 0.45*v(vdd)
let pu_out_node = v(out)
let pu_vcm_node = v(vcm)
let pu_release = release
let pu_end = end_time
source bench/measure/power_up.ctl
.endc
.end
