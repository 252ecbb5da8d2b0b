*ng_script
* THD of v(out) from single-bin DFTs at thd_freq and its harmonics 2 to 5, over
* thd_from..thd_to (a whole number of periods), and the output's mean over the same window
let thd_time = time
let thd_window = (thd_time ge thd_from) & (thd_time lt thd_to)
let thd_share = mean(thd_window)
let thd_mean = mean(thd_window*v(out))/thd_share
let thd_power = 0
let thd_k = 1
while thd_k le 5
  let thd_arg = 2*pi*thd_k*thd_freq*thd_time
  let thd_a = 2*mean(thd_window*v(out)*sin(thd_arg))/thd_share
  let thd_b = 2*mean(thd_window*v(out)*cos(thd_arg))/thd_share
  if thd_k = 1
    let thd_fundamental = sqrt(thd_a*thd_a + thd_b*thd_b)
  else
    let thd_power = thd_power + thd_a*thd_a + thd_b*thd_b
  end
  let thd_k = thd_k + 1
end
let thd_pct = 100*sqrt(thd_power)/thd_fundamental
let thd_fundamental_mv = thd_fundamental*1000
echo "thd_pct = $&thd_pct"
echo "thd_fundamental_mv = $&thd_fundamental_mv"
echo "out_mean_v = $&thd_mean"
