* ember_ota block testbench
.param iib=200n
.options abstol=1e-18 sparse
.include circuit/ember_ota.spice

* open loop at AC, unity feedback at DC through lloop
* vic moves the input common mode, and vshift holds out at vcm + swing against it.
vdd1 vdd1 0 {vdd}
vcm cm 0 {0.45*vdd}
vic cmi cm dc 0
iib1 ib1 0 {iib}
xota vdd1 0 cmi inn out ib1 ember_ota
vshift out loop dc 0
lloop loop inn 1e15
cdrive drive inn 1e3
vin drive 0 dc 0 ac 1
cload out 0 26p
cnext out 0 1p
cfb out inn 400f
.nodeset v(out)={0.45*vdd} v(inn)={0.45*vdd} v(loop)={0.45*vdd}

* output held at vcm for Gm and Cp, inputs at the same common mode
vdd2 vdd2 0 {vdd}
iib2 ib2 0 {iib}
vgp gp cmi dc 0 ac 1
vsc short cm dc 0
xgm vdd2 0 gp cmi short ib2 ember_ota

.control
set num_threads=1
set pfet = ".msky130_fd_pr__pfet_01v8_lvt"
set nlvt = ".msky130_fd_pr__nfet_01v8_lvt"
set pvds = ".msky130_fd_pr__pfet_01v8_lvt[vds]"
set pvdsat = ".msky130_fd_pr__pfet_01v8_lvt[vdsat]"
set pgm = ".msky130_fd_pr__pfet_01v8_lvt[gm]"
set pid = ".msky130_fd_pr__pfet_01v8_lvt[id]"
set nvds = ".msky130_fd_pr__nfet_01v8[vds]"
set nvdsat = ".msky130_fd_pr__nfet_01v8[vdsat]"
set lvds = ".msky130_fd_pr__nfet_01v8_lvt[vds]"
set lvdsat = ".msky130_fd_pr__nfet_01v8_lvt[vdsat]"
set lid = ".msky130_fd_pr__nfet_01v8_lvt[id]"
set pthermal = ".msky130_fd_pr__pfet_01v8_lvt.id"
set lthermal = ".msky130_fd_pr__nfet_01v8_lvt.id"

* input-referred noise at vcm and I(ib) = 200 nA
* It runs first, so that the noise plots are noise1 to noise4.
op
noise v(out) vin dec 1 1 100
let vn_1hz_nv = noise1.inoise_spectrum[0] * 1e9
let vn_10hz_nv = noise1.inoise_spectrum[1] * 1e9
let vn_100hz_nv = noise1.inoise_spectrum[2] * 1e9
echo "vn_1hz_nv = $&vn_1hz_nv"
echo "vn_10hz_nv = $&vn_10hz_nv"
echo "vn_100hz_nv = $&vn_100hz_nv"
noise v(out) vin dec 20 0.5 150 1
setplot noise4
let vn_int_uv = inoise_total * 1e6
echo "vn_int_uv = $&vn_int_uv"

* contributions by group, flicker and thermal together
let sum = 0
foreach dev xinp0 xinp1 xinp2 xinp3 xinp4 xinp5 xinp6 xinp7 xinn0 xinn1 xinn2 xinn3 xinn4 xinn5 xinn6 xinn7
  let sum = sum + inoise_total.m.xota.$dev$pfet^2
end
let vn_pair_uv = sqrt(sum) * 1e6
let sum = 0
foreach dev xloadp0 xloadp1 xloadp2 xloadp3 xloadp4 xloadp5 xloadp6 xloadn0 xloadn1 xloadn2 xloadn3 xloadn4 xloadn5 xloadn6
  let sum = sum + inoise_total.m.xota.$dev$nlvt^2
end
let vn_nload_uv = sqrt(sum) * 1e6
let sum = 0
foreach dev xmirp0 xmirp1 xmirp2 xmirp3 xmirp4 xmirp5 xmirp6 xmirn0 xmirn1 xmirn2 xmirn3 xmirn4 xmirn5 xmirn6
  let sum = sum + inoise_total.m.xota.$dev$nlvt^2
end
let vn_nmirror_uv = sqrt(sum) * 1e6
let sum = 0
foreach dev xpmd0 xpmd1 xpmd2 xpmd3 xpmo0 xpmo1 xpmo2 xpmo3
  let sum = sum + inoise_total.m.xota.$dev$pfet^2
end
let vn_pmirror_uv = sqrt(sum) * 1e6

* thermal part alone, as a mean density over the band
let sum = 0
foreach dev xinp0 xinp1 xinp2 xinp3 xinp4 xinp5 xinp6 xinp7 xinn0 xinn1 xinn2 xinn3 xinn4 xinn5 xinn6 xinn7 xpmd0 xpmd1 xpmd2 xpmd3 xpmo0 xpmo1 xpmo2 xpmo3 xpmdc xpmoc
  let sum = sum + inoise_total.m.xota.$dev$pthermal^2
end
foreach dev xloadp0 xloadp1 xloadp2 xloadp3 xloadp4 xloadp5 xloadp6 xloadn0 xloadn1 xloadn2 xloadn3 xloadn4 xloadn5 xloadn6 xmirp0 xmirp1 xmirp2 xmirp3 xmirp4 xmirp5 xmirp6 xmirn0 xmirn1 xmirn2 xmirn3 xmirn4 xmirn5 xmirn6 xcascp xcascn
  let sum = sum + inoise_total.m.xota.$dev$lthermal^2
end
let vn_thermal_nv = sqrt(sum / (150 - 0.5)) * 1e9
echo "vn_thermal_nv = $&vn_thermal_nv"
echo "vn_pair_uv = $&vn_pair_uv"
echo "vn_nload_uv = $&vn_nload_uv"
echo "vn_nmirror_uv = $&vn_nmirror_uv"
echo "vn_pmirror_uv = $&vn_pmirror_uv"

* operating points: I(ib), input common mode and output swing
* Every saturated device is checked at each point. For a series stack that is its top device.
* The ends of the I(ib) range are met only during the trim search, so they are checked
* with out at vcm alone. Results are kept in shell variables because each analysis
* opens a new plot.
set a0_min_db = 1000
set sat_margin_mv = 1000
set pair_margin_mv = 1000
foreach ib_now 200e-9 105e-9 380e-9
  alter iib1 dc = $ib_now
  alter iib2 dc = $ib_now
  foreach cm_now 0 -0.17 -0.3 0.05
    alter vic dc = $cm_now
    set swings = ( 0 0.3 -0.3 )
    if $ib_now <> 200e-9
      set swings = ( 0 )
    end
    foreach swing_now $swings
      let shift = $swing_now - ($cm_now)
      alter vshift dc = $&shift
      op
      let out_error = v(out) - v(cm) - $swing_now
      if abs(out_error) > 0.02
        echo "error: out is $&out_error V off its target at ib $ib_now, cm $cm_now, swing $swing_now"
        quit 1
      end
      foreach dev xtail0 xinp0 xinn0 xpmd0 xpmdc xpmo0 xpmoc xbiasn0
        let margin = (abs(@m.xota.$dev$pvds) - abs(@m.xota.$dev$pvdsat)) * 1e3
        if margin < 20
          echo "error: $dev is out of saturation at ib $ib_now, cm $cm_now, swing $swing_now"
          quit 1
        end
        if margin < $sat_margin_mv
          set sat_margin_mv = "$&margin"
        end
      end
      foreach dev xmirp0 xmirn0 xcascp xcascn
        let margin = (@m.xota.$dev$lvds - @m.xota.$dev$lvdsat) * 1e3
        if margin < 20
          echo "error: $dev is out of saturation at ib $ib_now, cm $cm_now, swing $swing_now"
          quit 1
        end
        if margin < $sat_margin_mv
          set sat_margin_mv = "$&margin"
        end
      end
      foreach dev xbpn0
        let margin = (@m.xota.$dev$nvds - @m.xota.$dev$nvdsat) * 1e3
        if margin < 20
          echo "error: $dev is out of saturation at ib $ib_now, cm $cm_now, swing $swing_now"
          quit 1
        end
        if margin < $sat_margin_mv
          set sat_margin_mv = "$&margin"
        end
      end
      let margin = (abs(@m.xota.xinp0$pvds) - abs(@m.xota.xinp0$pvdsat)) * 1e3
      if margin < $pair_margin_mv
        set pair_margin_mv = "$&margin"
      end

      if $ib_now = 200e-9
        let tail_now = (v(vdd1) - v(xota.tail) - abs(@m.xota.xtail0$pvdsat)) * 1e3
        let idd_now = -i(vdd1) * 1e9
        let gmid_now = @m.xota.xinp0$pgm / abs(@m.xota.xinp0$pid)
        let nmirror_id = abs(@m.xgm.xmirp0$lid)
        let pmirror_id = abs(@m.xgm.xpmo0$pid)
        set nmirror_id = "$&nmirror_id"
        set pmirror_id = "$&pmirror_id"
        set out_now = "$&v(out)"
        set tail_now = "$&tail_now"
        set idd_now = "$&idd_now"
        set gmid_now = "$&gmid_now"
        ac lin 1 1m 1m
        let a0_now = db(abs(v(out)))
        if a0_now < $a0_min_db
          set a0_min_db = "$&a0_now"
        end
        set a0_now = "$&a0_now"
        if $swing_now = 0
          ac dec 10 1m 100
          let gm_now = abs(i(vsc)[30]) * 1e6
          let cp_now = abs(imag(i(vgp)[40])) / (2 * pi * frequency[40]) * 1e12
          let nmirror_now = gm_now * 1e-6 / 2 / abs(v(xgm.dp)[30]) / $nmirror_id
          let pmirror_now = gm_now * 1e-6 / 2 / abs(v(xgm.pm)[30]) / $pmirror_id
          if $cm_now = 0
            set gm_us = "$&gm_now"
            set a0_db = $a0_now
            set cp_pf = "$&cp_now"
            set idd_na = $idd_now
            set pair_gmid = $gmid_now
            set nmirror_gmid = "$&nmirror_now"
            set pmirror_gmid = "$&pmirror_now"
            set out_v = $out_now
          end
          if $cm_now = -0.17
            set gm_low_us = "$&gm_now"
            set a0_cm017_db = $a0_now
          end
          if $cm_now = -0.3
            set gm_cmlow_us = "$&gm_now"
            set a0_cmlow_db = $a0_now
            set cp_cmlow_pf = "$&cp_now"
          end
          if $cm_now = 0.05
            set gm_cmhigh_us = "$&gm_now"
            set a0_cmhigh_db = $a0_now
            set tail_margin_mv = $tail_now
          end
        end
        if $cm_now = 0
          if $swing_now = 0.3
            set a0_hi_db = $a0_now
          end
          if $swing_now = -0.3
            set a0_lo_db = $a0_now
          end
        end
      end
    end
  end
end
echo "out_v = $out_v"
echo "idd_na = $idd_na"
echo "pair_gmid = $pair_gmid"
echo "nmirror_gmid = $nmirror_gmid"
echo "pmirror_gmid = $pmirror_gmid"
echo "gm_us = $gm_us"
echo "gm_low_us = $gm_low_us"
echo "gm_cmlow_us = $gm_cmlow_us"
echo "gm_cmhigh_us = $gm_cmhigh_us"
echo "a0_db = $a0_db"
echo "a0_cm017_db = $a0_cm017_db"
echo "a0_cmlow_db = $a0_cmlow_db"
echo "a0_cmhigh_db = $a0_cmhigh_db"
echo "a0_hi_db = $a0_hi_db"
echo "a0_lo_db = $a0_lo_db"
echo "a0_min_db = $a0_min_db"
echo "cp_pf = $cp_pf"
echo "cp_cmlow_pf = $cp_cmlow_pf"
echo "tail_margin_mv = $tail_margin_mv"
echo "pair_margin_mv = $pair_margin_mv"
echo "sat_margin_mv = $sat_margin_mv"

.endc
.end
