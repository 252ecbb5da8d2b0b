* EMBER-SCALP pseudoresistor with its switch open, on a floating node
.options abstol=1e-18 sparse itl1=1000 gminsteps=100
.param vcm_dc={0.45*vdd}
.include circuit/ember_pseudo.spice
.include circuit/ember_wells.spice

vdd vdd 0 dc {vdd}
vcm c 0 dc {vcm_dc}
* switches open: the gate at vdd
voff off 0 dc {vdd}

* Floating node as xp: Cin, the OTA gate and one pseudoresistor to vcm
* Each block has its own substrate source so that its leakage can be read.
cin x 0 40p
cgate x 0 2p
iinj 0 x dc 0 ac 0
Xpr_f x c wf off 0 ember_pseudo

* Same pair with the floating end held at vcm, for R at 0 V and the I-V
vz z c dc 0 ac 0
Xpr_z z c wz off 0 ember_pseudo

* Feedback side: a held at vcm and b driven, for the transresistance that sets the lower corner
vt t c dc 0
vb bd 0 dc {vcm_dc} ac 0
Xpr_t t bd wt off 0 ember_pseudo
vwell2 subw2 0 dc 0
Xwells2 wt c subw2 ember_wells

* Both wells' junctions to the substrate, as beside the drawn core; their current is read on vwell
vwell subw 0 dc 0
Xwells wf wz subw ember_wells

* Holds to vcm for the floating nodes, released at 1e30 ohm, far under gmin
rhold_x x c 1e30
rhold_wf wf c 1e30
rhold_wz wz c 1e30
rhold_wt wt c 1e30

.nodeset v(x)={vcm_dc} v(wf)={vcm_dc} v(wz)={vcm_dc} v(wt)={vcm_dc}

.control
set num_threads=1
save x c z wf wz wt vz#branch vt#branch vwell#branch

* Each analysis solves one instance and holds the floating nodes of the other two. Solved
* together, the three fail gmin and source stepping at tt, and the transient op then leaves
* x 600 mV off. The instances share only ideal sources, so the holds change nothing in the
* one that is measured.

* Operating point of the floating node
alter rhold_wz resistance=1
alter rhold_wt resistance=1
op
let shift_mv = (v(x) - v(c))*1e3
* the two wells sit within millivolts of each other, so each leaks half the total
let ileak_well_fa = i(vwell)*1e15/2
set shift_mv = $&shift_mv
set ileak_well_fa = $&ileak_well_fa
if abs(shift_mv) > 100
  echo "error: floating node more than 100 mV from vcm"
  quit 1
end

* R at the floating node's own level, from a small current into x
* Real part of the admittance, so Cin drops out at any frequency.
alter iinj acmag=1
ac lin 1 1u 1u
let r_op_tohm = 1/real(1/v(x))/1e12
set r_op_tohm = $&r_op_tohm
alter iinj acmag=0

* R with the floating end held at vcm
alter rhold_x resistance=1
alter rhold_wf resistance=1
alter rhold_wz resistance=1e30
op
if abs(v(wz) - v(c)) > 0.1
  echo "error: held pair's well more than 100 mV from vcm"
  quit 1
end
alter vz acmag=1
ac lin 1 1u 1u
let r_zero_tohm = 1/real(-i(vz))/1e12
set r_zero_tohm = $&r_zero_tohm
alter vz acmag=0

* Transresistance from b to a on the feedback side
alter rhold_wz resistance=1
alter rhold_wt resistance=1e30
op
if abs(v(wt) - v(c)) > 0.1
  echo "error: feedback pair's well more than 100 mV from vcm"
  quit 1
end
alter vb acmag=1
ac lin 1 1u 1u
let r_fb_tohm = 1/real(i(vt))/1e12
set r_fb_tohm = $&r_fb_tohm
alter vb acmag=0

* I-V of the held pair at +-0.1 and +-0.3 V, one operating point each
* A dc sweep is not used: at tt gmin and source stepping fail on its first point, and the
* transient op that follows leaves the later points off the curve by up to a factor of two.
alter rhold_wt resistance=1
alter rhold_wz resistance=1e30
alter vz dc=0.1
op
let i_fa = -i(vz)*1e15
set i_p01_fa = $&i_fa
alter vz dc=-0.1
op
let i_fa = -i(vz)*1e15
set i_m01_fa = $&i_fa
alter vz dc=0.3
op
let i_fa = -i(vz)*1e15
set i_p03_fa = $&i_fa
alter vz dc=-0.3
op
let i_fa = -i(vz)*1e15
set i_m03_fa = $&i_fa
alter vz dc=0
let asym_01_pct = 200*($i_p01_fa + $i_m01_fa)/($i_p01_fa - $i_m01_fa)
let asym_03_pct = 200*($i_p03_fa + $i_m03_fa)/($i_p03_fa - $i_m03_fa)

let r_fb_tohm = $r_fb_tohm
* Cf at its low corner, 350 fF of the drawn 400 fF
let f_low_op_hz = 1/(2*pi*r_fb_tohm*1e12*350e-15)

echo "shift_mv = $shift_mv"
echo "r_op_tohm = $r_op_tohm"
echo "r_zero_tohm = $r_zero_tohm"
echo "r_fb_tohm = $r_fb_tohm"
echo "f_low_op_hz = $&f_low_op_hz"
echo "ileak_well_fa = $ileak_well_fa"
echo "i_p01_fa = $i_p01_fa"
echo "i_m01_fa = $i_m01_fa"
echo "i_p03_fa = $i_p03_fa"
echo "i_m03_fa = $i_m03_fa"
echo "asym_01_pct = $&asym_01_pct"
echo "asym_03_pct = $&asym_03_pct"
.endc
.end
