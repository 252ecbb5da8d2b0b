* EMBER-SCALP capacitor array, values and ratio
.options abstol=1e-18
.param vcm_dc={0.45*vdd}
.include circuit/ember_caps.spice

* Electrodes and held nodes
* Every terminal sits on a 0 V meter source, so each current is one capacitor's.
ve_p ep 0 dc 0 ac 0
ve_n en 0 dc 0 ac 0
re_p ep inp 10k
re_n en inn 10k
vm_xp xp 0 dc {vcm_dc}
vm_xn xn 0 dc {vcm_dc}
vm_out out 0 dc {vcm_dc} ac 0
vm_vcm vcm 0 dc {vcm_dc} ac 0
vm_vss vss 0 dc 0
* coarse setting c = 1, the nominal 26 pF
vc0 c0 0 dc {vdd}
vc1 c1 0 dc 0

Xcaps inp inn xp xn out vcm vss c0 c1 ember_caps

.control
set num_threads=1
let w = 2*pi*10

* inp and out driven
alter ve_p acmag=1
alter vm_out acmag=1
ac lin 1 10 10
let cin_p = imag(i(vm_xp)/(v(inp)-v(xp)))/w
let cf_n = imag(i(vm_xn)/(v(out)-v(xn)))/w
let cl = imag(i(vm_vss)/(v(out)-v(vss)))/w
set cin_p = $&cin_p
set cf_n = $&cf_n
set cl = $&cl

* inn and vcm driven
alter ve_p acmag=0
alter vm_out acmag=0
alter ve_n acmag=1
alter vm_vcm acmag=1
ac lin 1 10 10
let cin_n = imag(i(vm_xn)/(v(inn)-v(xn)))/w
let cf_p = imag(i(vm_xp)/(v(vcm)-v(xp)))/w

* Both sides must agree
let side_cin = abs(cin_n/$cin_p - 1)
let side_cf = abs($cf_n/cf_p - 1)
if side_cin > 1e-3 | side_cf > 1e-3 | cin_n < 1e-12
  echo "error: capacitor array sides differ or are missing"
  quit 1
end

let cin_pf = cin_n*1e12
let cf_ff = $cf_n*1e15
let cl_pf = $cl*1e12
let ratio_db = 20*log10(cin_n/$cf_n)
echo "cin_pf = $&cin_pf"
echo "cf_ff = $&cf_ff"
echo "cl_pf = $&cl_pf"
echo "ratio_db = $&ratio_db"
.endc
.end
