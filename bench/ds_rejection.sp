EMBER-SCALP datasheet: output level, supply and common-mode rejection, input impedance at 50 Hz
.include circuit/ember_chan.spice
.include bench/chan_fixture.spice

vsupply vdd 0 dc {vdd}
vsettle settled 0 dc 0
vep ep 0 dc {0.45*vdd}
ven en 0 dc {0.45*vdd}

.control
* operating point: Sparse 1.3, then KLU from a reset circuit, as in bench/ac.sp
set op_xn = xn
set op_xp = xp
let op_try = 0
let op_ok = 0
while op_try < 2 & op_ok = 0
  if op_try = 1
    reset
    option klu
  end
  op
  source bench/measure/linear_check.ctl
  let op_try = op_try + 1
end
if op_ok = 0
  echo "error: loop off its linear point with both solvers"
  quit 1
end

* output level against vcm, AC-coupled inputs
let level = (v(out) - v(vcm))*1000
let cm = v(vcm)
echo "out_minus_vcm_mv = $&level"
echo "vcm_v = $&cm"

* differential gain at 50 Hz, from the inn electrode
alter @ven[acmag] = 1
ac lin 1 50 50
let dm = mag(v(out) - v(vcm))/mag(v(en))
let dm_db = 20*log10(dm)
echo "gain_50hz_db = $&dm_db"
* each ac run makes a new plot, so the gain is kept in a variable
set dm_gain = $&dm
let zn = mag(v(inn)/((v(en) - v(inn))/10k))/1e6
echo "zin_inn_mohm = $&zn"

* input impedance of inp, through its 10 kohm electrode
alter @ven[acmag] = 0
alter @vep[acmag] = 1
ac lin 1 50 50
let zp = v(inp)/((v(ep) - v(inp))/10k)
let zp_mohm = mag(zp)/1e6
let zp_deg = 180/pi*ph(zp)
echo "zin_inp_mohm = $&zp_mohm"
echo "zin_inp_deg = $&zp_deg"

* common mode through electrodes of 10 and 11 kohm
alter ren resistance = 11k
alter @ven[acmag] = 1
ac lin 1 50 50
let cmg = mag(v(out) - v(vcm))
let cmrr = 20*log10($dm_gain/cmg)
echo "cmrr_50hz_db = $&cmrr"
alter ren resistance = 10k

* supply ripple, on out - vcm
alter @vep[acmag] = 0
alter @ven[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 50 50
let ps = mag(v(out) - v(vcm))
let psrr = 20*log10($dm_gain/ps)
let vcm_ripple = 20*log10(mag(v(vcm)))
echo "psrr_50hz_db = $&psrr"
echo "vcm_supply_gain_db = $&vcm_ripple"
.endc
.end
