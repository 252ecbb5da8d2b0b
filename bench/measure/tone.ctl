*ng_script
* single-bin DFT of v(out) at tone_freq over tone_from..tone_to, against a tone_peak input
let tone_time = time
let tone_window = (tone_time ge tone_from) & (tone_time lt tone_to)
let tone_arg = 2*pi*tone_freq*tone_time
let tone_share = mean(tone_window)
let tone_a = 2*mean(tone_window*v(out)*sin(tone_arg))/tone_share
let tone_b = 2*mean(tone_window*v(out)*cos(tone_arg))/tone_share
let tone_amplitude = sqrt(tone_a*tone_a + tone_b*tone_b)
let gain = 20*log10(tone_amplitude/tone_peak)
let amplitude_mv = tone_amplitude*1000
echo "gain_db = $&gain"
echo "out_amp_mv = $&amplitude_mv"

* phase against +sin, folded into -180..180
if tone_a = 0
  let phase = 90*tone_b/abs(tone_b)
else
  let phase = 180/pi*atan(tone_b/tone_a)
  if tone_a lt 0
    let phase = phase + 180
  end
end
if phase gt 180
  let phase = phase - 360
end
echo "phase_deg = $&phase"
