* EMBER-SCALP fast-settle switch: on-resistance and settling of xp through it
.options abstol=1e-17 sparse itl1=1000 gminsteps=100
.param vcm_dc={0.45*vdd}
.include circuit/ember_settle.spice
.include circuit/ember_pseudo.spice
.include circuit/ember_caps.spice
.include circuit/ember_wells.spice

vcm c 0 dc {vcm_dc}
vsub vss 0 dc 0
vdd vdd 0 dc {vdd}

* Switch closed by the gate drive, one end driven from vcm
Xinv_on vdd sw_on vdd vss ember_settle
vsw_a sa c dc 0
Xon sa c won sw_on vss ember_pseudo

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
Xxp_pr xp vr wxp swx vss ember_pseudo
Xinv settle swx vdd vss ember_settle
Xwells won wxp vss ember_wells
.ic v(xp)=0

.control
set num_threads=1
save xp vr settle vsw_a#branch

* On-resistance at vcm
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
echo "settle_us = $&settle_us"
.endc
.end
