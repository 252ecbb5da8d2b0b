EMBER-SCALP stab: small input step and supply step
.include circuit/ember_chan.spice
.include bench/chan_fixture.spice

* 100 uV on the inn electrode at 1 ms, 50 mV on the supply at 13 ms, 1 us edges
vsupply vdd 0 pwl(0 {vdd} 13m {vdd} 13.001m {vdd+0.05})
vsettle settled 0 dc 0
vep ep 0 dc {0.45*vdd}
ven en 0 pwl(0 {0.45*vdd} 1m {0.45*vdd} 1.001m {0.45*vdd+100u})
.save v(out) v(vcm) v(xn) v(xp) v(vdd)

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

tran 10u 16m 0 20u

* amplifier: against out 11 ms after the step, so that the high-pass decay is not read as overshoot
let os_signal = v(out)
let os_before_at = 0.99m
let os_step_at = 1m
let os_final_at = 12m
let os_least_step = 1m
set os_step_figure = amp_step_mv
set os_figure = amp_overshoot_pct
source bench/measure/overshoot.ctl

* common-mode follower: against vcm 3 ms after the supply step
let os_signal = v(vcm)
let os_before_at = 12.99m
let os_step_at = 13m
let os_final_at = 16m
let os_least_step = 5m
set os_step_figure = cmref_step_mv
set os_figure = cmref_overshoot_pct
source bench/measure/overshoot.ctl
.endc
.end
