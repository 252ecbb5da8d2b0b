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

* One node driven at a time
* The extracted array couples each electrode to both top plates and inp to inn, so a second
* driven node would add its own current to the one being measured.
op
let on_level = v(c0)
set on_level = $&on_level

alter ve_p acmag=1
ac lin 1 10 10
let cin_p = imag(i(vm_xp)/(v(inp)-v(xp)))/w
set cin_p = $&cin_p

alter ve_p acmag=0
alter ve_n acmag=1
ac lin 1 10 10
let cin_n = imag(i(vm_xn)/(v(inn)-v(xn)))/w
set cin_n = $&cin_n

alter ve_n acmag=0
alter vm_vcm acmag=1
ac lin 1 10 10
let cf_p = imag(i(vm_xp)/(v(vcm)-v(xp)))/w
set cf_p = $&cf_p

* out driven at each coarse setting, c = 2 c1 + c0
alter vm_vcm acmag=0
alter vm_out acmag=1
foreach setting 0 1 2 3
  alter vc0 dc = 0
  alter vc1 dc = 0
  if $setting = 1 | $setting = 3
    alter vc0 dc = $on_level
  end
  if $setting > 1
    alter vc1 dc = $on_level
  end
  ac lin 1 10 10
  let cl_pf = imag(i(vm_vss)/(v(out)-v(vss)))/w*1e12
  echo "cl_c{$setting}_pf = $&cl_pf"
  if $setting = 1
    set cl_pf = $&cl_pf
    let cf_n = imag(i(vm_xn)/(v(out)-v(xn)))/w
    set cf_n = $&cf_n
  end
end

* Both sides must agree
* The drawn sides differ by a few tenths of a fF of wiring, well inside 0.1 %, and a missing
* unit moves one side by 5 %.
let side_cin = abs($cin_n/$cin_p - 1)
let side_cf = abs($cf_n/$cf_p - 1)
if side_cin > 1e-3 | side_cf > 1e-3 | $cin_n < 1e-12
  echo "error: capacitor array sides differ or are missing"
  quit 1
end

let cin_pf = $cin_n*1e12
let cf_ff = $cf_n*1e15
let ratio_db = 20*log10($cin_n/$cf_n)
echo "cin_pf = $&cin_pf"
echo "cf_ff = $&cf_ff"
echo "cl_pf = $cl_pf"
echo "ratio_db = $&ratio_db"
.endc
.end
