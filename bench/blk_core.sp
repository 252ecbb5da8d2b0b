EMBER-SCALP blk_core: the core alone in its closed loop, with ideal bias and reference
.options abstol=1e-17 itl1=1000
.include circuit/ember_core.spice
.include circuit/ember_wells.spice

* ideal bias and reference in place of ember_dac and ember_cmref
vsupply vdd 0 dc {vdd}
vref vcm 0 dc {0.45*vdd}
iib ib 0 dc 200n

* settle open, coarse setting c = 1, each through the tester's 10 kohm; next stage on out
vsettle settled 0 dc 0
vc0 c0d 0 dc {vdd}
vc1 c1d 0 dc 0
rsettle settled settle 10k
rc0 c0d c0 10k
rc1 c1d c1 10k
cload out 0 1p

* electrodes, signal on inn
vep ep 0 dc {0.45*vdd}
ven en 0 dc {0.45*vdd} ac 1
rep ep inp 10k
ren en inn 10k

xcore vdd 0 inp inn xp xn out vcm ib settle c0 c1 wellp welln ember_core
xwells wellp welln 0 ember_wells
.nodeset v(xp)={0.45*vdd} v(xn)={0.45*vdd} v(out)={0.45*vdd} v(wellp)={0.45*vdd} v(welln)={0.45*vdd}

.control
* Operating point at the loop's linear point
* The femtoampere nodes make the op badly conditioned: at some supply and temperature points
* one solver fails gmin and source stepping and its transient op lands far off the linear
* point. The op is tried with Sparse 1.3, then with KLU from a reset circuit, and the first one
* at the point is kept, so the analyses after it run with that solver. The loop sits in the
* deck itself, because an option set inside a sourced script does not reach the reset circuit.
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
let shift_mv = (v(out) - v(vcm))*1000
echo "out_shift_mv = $&shift_mv"

ac dec 20 1 3k
let gain = vdb(out)
meas ac gain_db find gain at=20
let level = gain_db - 3
meas ac f_high_hz when gain=level fall=1
.endc
.end
