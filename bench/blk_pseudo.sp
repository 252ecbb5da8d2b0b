* EMBER-SCALP pseudoresistor and open settle switch on a floating node
.options abstol=1e-18 sparse itl1=1000 gminsteps=100
.param vcm_dc={0.45*vdd}
.include circuit/ember_pseudo.spice
.include circuit/ember_settle.spice
.include circuit/ember_wells.spice

vdd vdd 0 dc {vdd}
vcm c 0 dc {vcm_dc}
vlow low 0 dc 0

* Floating node as xp: Cin, the OTA gate, one pseudoresistor and one open switch to vcm
* Each block has its own substrate source so that its leakage can be read.
cin x 0 20p
cgate x 0 2p
iinj 0 x dc 0 ac 0
vsub_sw subsw 0 dc 0
Xpr_f x c wf 0 ember_pseudo
vsw_f x xs dc 0
Xsw_f xs c low vdd subsw ember_settle

* Same pair with the floating end held at vcm, for R at 0 V and the I-V
vz z c dc 0 ac 0
Xpr_z z c wz 0 ember_pseudo

* Both wells' junctions to the substrate, as beside the drawn core; their current is read on vwell
vwell subw 0 dc 0
Xwells wf wz subw ember_wells
Xsw_z z c low vdd subsw ember_settle

.nodeset v(x)={vcm_dc} v(wf)={vcm_dc} v(wz)={vcm_dc}

.control
set num_threads=1
save x c z vsw_f#branch vz#branch vwell#branch

* Operating point of the floating node
op
let shift_mv = (v(x) - v(c))*1e3
let ileak_switch_fa = i(vsw_f)*1e15
* the two wells sit within millivolts of each other, so each leaks half the total
let ileak_well_fa = i(vwell)*1e15/2
set shift_mv = $&shift_mv
set ileak_switch_fa = $&ileak_switch_fa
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
alter vz acmag=1
ac lin 1 1u 1u
let r_zero_tohm = 1/real(-i(vz))/1e12
set r_zero_tohm = $&r_zero_tohm
alter vz acmag=0

* I-V of the held pair, +-0.3 V in 10 mV steps: index 30 is 0 V
dc vz -0.3 0.3 0.01
let ir = -i(vz)
let i_p01_fa = ir[40]*1e15
let i_m01_fa = ir[20]*1e15
let i_p03_fa = ir[60]*1e15
let i_m03_fa = ir[0]*1e15
let asym_01_pct = 200*(ir[40] + ir[20])/(ir[40] - ir[20])
let asym_03_pct = 200*(ir[60] + ir[0])/(ir[60] - ir[0])

let r_op_tohm = $r_op_tohm
let f_low_op_hz = 1/(2*pi*r_op_tohm*1e12*175e-15)

echo "shift_mv = $shift_mv"
echo "r_op_tohm = $r_op_tohm"
echo "r_zero_tohm = $r_zero_tohm"
echo "f_low_op_hz = $&f_low_op_hz"
echo "ileak_well_fa = $ileak_well_fa"
echo "ileak_switch_fa = $ileak_switch_fa"
echo "i_p01_fa = $&i_p01_fa"
echo "i_m01_fa = $&i_m01_fa"
echo "i_p03_fa = $&i_p03_fa"
echo "i_m03_fa = $&i_m03_fa"
echo "asym_01_pct = $&asym_01_pct"
echo "asym_03_pct = $&asym_03_pct"
.endc
.end
