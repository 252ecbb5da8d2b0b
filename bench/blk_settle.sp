* EMBER-SCALP fast-settle switch, on and off
* At 1e-18 the floating end's operating point fails at tt and falls back to a transient op.
.options abstol=1e-17 sparse itl1=1000 gminsteps=100
.param vcm_dc={0.45*vdd}
.include circuit/ember_settle.spice
.include circuit/ember_pseudo.spice
.include circuit/ember_caps.spice
.include circuit/ember_wells.spice

vcm c 0 dc {vcm_dc}
vsub vss 0 dc 0
vdd vdd 0 dc {vdd}
vlow low 0 dc 0

* Switch alone, one end driven from vcm: on-resistance and off-leakage
vsw_g gs 0 dc 0
vsw_a sa c dc 0
vsw_b sb c dc 0
Xsw sa sb gs vdd vss ember_settle

* Switch open across its pseudoresistor: total R, and the level that leakage gives a floating end
vtot_a ta c dc 0 ac 0
Xtot_pr ta c wt vss ember_pseudo
Xtot_sw ta c low vdd vss ember_settle
Xfl_pr fl c wfl vss ember_pseudo
Xwells_tf wt wfl vss ember_wells
Xfl_sw fl c low vdd vss ember_settle
.nodeset v(fl)={vcm_dc} v(wt)={vcm_dc} v(wfl)={vcm_dc}

* Settling of xp from 0 V
* The channel's capacitors load xp, with 2 pF for the OTA input. The reference is fed
* through 500 kohm, about 1/gm of the vcm follower, and its slewing is left to the power bench.
vref r 0 dc {vcm_dc}
rref r vr 500k
vset settle 0 pwl(0 0 5u 0 6u {vdd})
ve_p ep 0 dc 0
ve_n en 0 dc 0
re_p ep inp 10k
re_n en inn 10k
vxn xn 0 dc {vcm_dc}
vout out 0 dc {vcm_dc}
vc0 c0 0 dc {vdd}
vc1 c1 0 dc 0
Xcaps inp inn xp xn out vr vss c0 c1 ember_caps
cota xp 0 2p
Xxp_pr xp vr wxp vss ember_pseudo
Xwells_xp wxp wxp2 vss ember_wells
vwxp2 wxp2 c dc 0
Xxp_sw xp vr settle vdd vss ember_settle
.ic v(xp)=0

.control
set num_threads=1
save xp vr settle fl c vdd vsw_a#branch vtot_a#branch

* Off: leakage into the driven end and the floating end's level
op
let ioff_fa = -i(vsw_a)*1e15
let xp_shift_mv = (v(fl) - v(c))*1e3
set ioff_fa = $&ioff_fa
set xp_shift_mv = $&xp_shift_mv
let vhigh = v(vdd)
set vhigh = $&vhigh
if abs(v(fl) - v(c)) > 0.1
  echo "error: floating end far from vcm, operating point not found"
  quit 1
end

* Total R across the open switch and its pseudoresistor, small-signal at 0 V
alter vtot_a acmag=1
ac lin 1 1m 1m
let r_total_tohm = 1/real(-i(vtot_a))/1e12
set r_total_tohm = $&r_total_tohm

* On-resistance at vcm
alter vsw_g dc=$vhigh
alter vsw_a dc=0.01
op
let ip = -i(vsw_a)
set ip = $&ip
alter vsw_a dc=-0.01
op
let im = -i(vsw_a)
let ron_mohm = 0.02/($ip - im)/1e6
set ron_mohm = $&ron_mohm
if ron_mohm > 100
  echo "error: settle switch does not close"
  quit 1
end

* Settling transient from a 1 us edge at 5 us
* Femtoampere tolerances stall the time step here and buy nothing at this level.
option abstol=1e-12
tran 0.1u 1.005m
let x0 = xp[0]
if abs(x0) > 0.01
  echo "error: xp does not start at 0 V"
  quit 1
end
let vfin = xp[length(xp) - 1]
if abs(vfin - vr[length(vr) - 1]) > 0.001
  echo "error: xp does not reach vcm through the closed switch"
  quit 1
end
let vtarget = vfin - 0.005
meas tran t_settled_s when v(xp)=$&vtarget cross=last
let settle_us = (t_settled_s - 5e-6)*1e6

echo "ron_mohm = $ron_mohm"
echo "ioff_fa = $ioff_fa"
echo "r_total_tohm = $r_total_tohm"
echo "xp_shift_mv = $xp_shift_mv"
echo "settle_us = $&settle_us"
.endc
.end
