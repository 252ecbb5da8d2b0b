*ng_script
* overshoot of os_signal after a step at os_step_at, against its value at os_final_at
meas tran os_before find os_signal at=$&os_before_at
meas tran os_after find os_signal at=$&os_final_at
meas tran os_low min os_signal from=$&os_step_at to=$&os_final_at
meas tran os_high max os_signal from=$&os_step_at to=$&os_final_at
let os_step = os_after - os_before
if abs(os_step) < os_least_step
  echo "error: $os_figure: step below its least size, the loop did not respond"
  quit 1
end
if os_step < 0
  let os_beyond = os_after - os_low
else
  let os_beyond = os_high - os_after
end
let os_pct = 100*os_beyond/abs(os_step)
let os_step_mv = os_step*1000
echo "$os_step_figure = $&os_step_mv"
echo "$os_figure = $&os_pct"
