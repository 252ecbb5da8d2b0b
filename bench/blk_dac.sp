* blk_dac: bias DAC law over all 16 codes, output compliance and own current
.param ibias_na=50

* Supply and bench current
vdd vdd 0 {vdd}
ibench vdd ibias {ibias_na*1n}
vssm vssd 0 0

* Trim pins from the register, through 10 kohm
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
rt0 t0s t0 10k
rt1 t1s t1 10k
rt2 t2s t2 10k
rt3 t3s t3 10k

* Output held by the OTA's input diode
vim vdd ibsrc 0
xload ib ib ibsrc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.include circuit/ember_dac.spice
xdac vdd vssd ibias t0 t1 t2 t3 ib vbn ember_dac

* Compliance copy at code 5, output forced over the OTA's range
ibench2 vdd ibias2 {ibias_na*1n}
vib2 ib2 0 1
xdac2 vdd 0 ibias2 vdd 0 vdd 0 ib2 vbn2 ember_dac

.save v(vdd) v(ib) v(vbn) i(vim) i(vssm) i(vib2) v(ibias)

.control
let iout = vector(16)
let vibs = vector(16)
let own = vector(16)
let ibench = 0
let vsupply = 0
let vbn_v = 0
let code = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let x0 = 0
let x1 = 0
let x2 = 0
let x3 = 0

* Code sweep
op
let ibench = @ibench[dc]
let vsupply = v(vdd)
while code < 16
  let b3 = floor(code / 8)
  let b2 = floor(code / 4) - 2 * b3
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  let x0 = b0 * vsupply
  let x1 = b1 * vsupply
  let x2 = b2 * vsupply
  let x3 = b3 * vsupply
  alter vt0 dc = $&x0
  alter vt1 dc = $&x1
  alter vt2 dc = $&x2
  alter vt3 dc = $&x3
  op
  let iout[code] = i(vim)
  let vibs[code] = v(ib)
  let own[code] = i(vssm) - ibench - i(vim)
  if code = 5
    let vbn_v = v(vbn)
  end
  let code = code + 1
end

* Operating point
if vbn_v < 0.5 or vbn_v > 1.2
  echo "error: vbn off its point"
  quit 1
end
if vecmin(vibs) < 0.8 or vecmax(vibs) > vsupply - 0.3
  echo "error: ib outside the OTA's diode range"
  quit 1
end
let lsb = (iout[15] - iout[0]) / 15
let unit_ideal = ibench * 4 / 21.43
if lsb < 0.7 * unit_ideal or lsb > 1.3 * unit_ideal
  echo "error: unit current off its point"
  quit 1
end

* Law, steps and monotonicity
let law_err = 0
let dnl = 0
let monotonic = 1
let code = 1
while code < 16
  let ratio = iout[code] / iout[code - 1]
  let ideal = (16 + code) / (15 + code)
  let err = abs(ratio / ideal - 1)
  if err > law_err
    let law_err = err
  end
  let step = abs((iout[code] - iout[code - 1]) / lsb - 1)
  if step > dnl
    let dnl = step
  end
  if iout[code] <= iout[code - 1]
    let monotonic = 0
  end
  let code = code + 1
end
let inom = iout[5] + 0.43 * (iout[6] - iout[5])

let x = iout[0] * 1e9
echo "iout_c0_na = $&x"
let x = iout[1] * 1e9
echo "iout_c1_na = $&x"
let x = iout[2] * 1e9
echo "iout_c2_na = $&x"
let x = iout[3] * 1e9
echo "iout_c3_na = $&x"
let x = iout[4] * 1e9
echo "iout_c4_na = $&x"
let x = iout[5] * 1e9
echo "iout_c5_na = $&x"
let x = iout[6] * 1e9
echo "iout_c6_na = $&x"
let x = iout[7] * 1e9
echo "iout_c7_na = $&x"
let x = iout[8] * 1e9
echo "iout_c8_na = $&x"
let x = iout[9] * 1e9
echo "iout_c9_na = $&x"
let x = iout[10] * 1e9
echo "iout_c10_na = $&x"
let x = iout[11] * 1e9
echo "iout_c11_na = $&x"
let x = iout[12] * 1e9
echo "iout_c12_na = $&x"
let x = iout[13] * 1e9
echo "iout_c13_na = $&x"
let x = iout[14] * 1e9
echo "iout_c14_na = $&x"
let x = iout[15] * 1e9
echo "iout_c15_na = $&x"
let x = lsb * 1e9
echo "lsb_na = $&x"
let x = (iout[1] - iout[0]) * 1e9
echo "unit_t0_na = $&x"
let x = law_err * 100
echo "law_err_pct = $&x"
let x = iout[15] / iout[0]
echo "span_ratio = $&x"
echo "dnl_lsb = $&dnl"
echo "monotonic = $&monotonic"
let x = inom / (4 * ibench)
echo "gain_nom = $&x"
let x = vecmax(own) * 1e9
echo "idac_own_na = $&x"
echo "vbn_v = $&vbn_v"

* Output compliance from 0.8 V to vdd - 0.3 V
let vtop = vsupply - 0.3
dc vib2 0.8 $&vtop 0.02
let icomp = -i(vib2)
let x = 100 * (vecmax(icomp) - vecmin(icomp)) / mean(icomp)
echo "icomp_span_pct = $&x"
.endc
.end
