EMBER-SCALP datasheet: gain against frequency and input-referred noise density
.include circuit/ember_chan.spice
.include bench/chan_fixture.spice

vsupply vdd 0 dc {vdd}
vsettle settled 0 dc 0
vep ep 0 dc {0.45*vdd}
ven en 0 dc {0.45*vdd} ac 1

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

* gain curve, written beside the run for the datasheet's plot
ac dec 20 1m 10k
let band_ref_hz = 20
source bench/measure/band.ctl
wrdata ds_gain.txt vdb(out)

* KLU gives wrong .noise results, so noise runs on Sparse 1.3 whatever the op needed
option sparse
noise v(out) ven dec 10 0.1 1000
setplot noise1
let density = inoise_spectrum*1e9
let n1 = density[10]
let n10 = density[20]
let n100 = density[30]
let f1 = frequency[10]
let f100 = frequency[30]
if abs(f1 - 1) gt 1m | abs(f100 - 100) gt 0.1
  echo "error: the noise sweep's points are not at 1, 10 and 100 Hz"
  quit 1
end
echo "noise_1hz_nv = $&n1"
echo "noise_10hz_nv = $&n10"
echo "noise_100hz_nv = $&n100"
wrdata ds_noise.txt density

noise v(out) ven dec 20 0.5 150
let total = inoise_total*1e6
echo "noise_uvrms = $&total"
.endc
.end
