Motnull bootstrapped switch stress, full-scale 2.42 MHz input into the stage-1 array
* Both switches sample a 1.6 Vpp differential sine at 31/64 of 5 MS/s for 65 frames of 200 ns,
* so the 40 ns windows open and close at every input phase, the extremes included. Each window
* starts from a sample taken nearly half an input period earlier, so the switch steps across
* most of the range in every frame.
* Gear with a 400 ps step limit: trapezoidal steps ring on the switch's floating nodes.
.options method=gear

.include $ROOT/benches/levels.inc

* on-chip decoupling, as in the converter
xdcm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrp1 vrefp1 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrn1 vrefn1 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vhi hi 0 {vdd}
vlo lo 0 0

* input, 50 ohm a side
vsp sp 0 sin({vcm} 0.4 2.421875meg)
vsn sn 0 sin({vcm} -0.4 2.421875meg)
rsp sp inp 50
rsn sn inn 50

* sampling phase from the sequencer, 100 ps edges
* The window closes 5 ns before each multiple of 200 ns, so linearize picks one held sample a frame.
vsamp esamp 0 pulse(0 {vdd} 155n 100p 100p 39.9n 200n)
xd_samp esamp samp samp_b vdda vssa drv wn=1

* switches under test
xbsp inp topp samp samp_b vdda vssa bootsw
xbsn inn topn samp samp_b vdda vssa bootsw

* calibration switch off
xd_cal lo cal cal_b vdda vssa drv wn=1
xcal topp topn vcm cal cal_b vdda vssa calsw

* stage-1 array in the sampling state: every group and Cf at VCM
xd_s1u1 lo s1_up1 s1_up1_b vdda vssa drv wn=1
xd_s1u2 lo s1_up2 s1_up2_b vdda vssa drv wn=1
xd_s1u3 lo s1_up3 s1_up3_b vdda vssa drv wn=1
xd_s1u4 lo s1_up4 s1_up4_b vdda vssa drv wn=1
xd_s1u5 lo s1_up5 s1_up5_b vdda vssa drv wn=1
xd_s1d1 lo s1_dn1 s1_dn1_b vdda vssa drv wn=1
xd_s1d2 lo s1_dn2 s1_dn2_b vdda vssa drv wn=1
xd_s1d3 lo s1_dn3 s1_dn3_b vdda vssa drv wn=1
xd_s1d4 lo s1_dn4 s1_dn4_b vdda vssa drv wn=1
xd_s1d5 lo s1_dn5 s1_dn5_b vdda vssa drv wn=1
xd_s1m1 hi s1_mid1 s1_mid1_b vdda vssa drv wn=1
xd_s1m2 hi s1_mid2 s1_mid2_b vdda vssa drv wn=1
xd_s1m3 hi s1_mid3 s1_mid3_b vdda vssa drv wn=1
xd_s1m4 hi s1_mid4 s1_mid4_b vdda vssa drv wn=1
xd_s1m5 hi s1_mid5 s1_mid5_b vdda vssa drv wn=1
xd_cfa lo cf_amp cf_amp_b vdda vssa drv wn=2
xd_cfv hi cf_vcm cf_vcm_b vdda vssa drv wn=1
xdac1 topp topn aoutp aoutn vrefp1 vrefn1 vcm
+ s1_up1 s1_up1_b s1_up2 s1_up2_b s1_up3 s1_up3_b s1_up4 s1_up4_b s1_up5 s1_up5_b
+ s1_dn1 s1_dn1_b s1_dn2 s1_dn2_b s1_dn3 s1_dn3_b s1_dn4 s1_dn4_b s1_dn5 s1_dn5_b
+ s1_mid1 s1_mid1_b s1_mid2 s1_mid2_b s1_mid3 s1_mid3_b s1_mid4 s1_mid4_b s1_mid5 s1_mid5_b
+ cf_amp cf_amp_b cf_vcm cf_vcm_b vdda vssa cdac1

* comparator idle in reset, trim inputs at VCM
xcmp1 topp topn vcm vcm lo c1out c1out_b vdda vssa comp1

* residue amplifier held in reset
xd_amp lo amp amp_b vdda vssa drv wn=2
xd_rstin hi rstin rstin_b vdda vssa drv wn=2
xd_rst hi rst rst_b vdda vssa drv wn=2
xamp topp topn aoutp aoutn vcm amp amp_b rstin rstin_b rst rst_b bias_ok vdda vssa resamp

.control
set num_threads=1
save sp sn inp inn topp topn samp samp_b vdda vssa
+ xbsp.gate xbsp.top xbsp.bot xbsp.ctl xbsp.mid xbsp.tn xbsp.tp xbsp.late_b xbsp.late xbsp.ons xbsp.off
+ xbsn.gate xbsn.top xbsn.bot xbsn.ctl xbsn.mid xbsn.tn xbsn.tp xbsn.late_b xbsn.late xbsn.ons xbsn.off
tran 200n 13.2u 0 400p

* terminals by side
let supply = v(vdda)
let ground = v(vssa)
let on_p = v(samp)
let on_n = v(samp)
let on_b_p = v(samp_b)
let on_b_n = v(samp_b)
let in_p = v(inp)
let out_p = v(topp)
let gate_p = v(xbsp.gate)
let top_p = v(xbsp.top)
let bot_p = v(xbsp.bot)
let ctl_p = v(xbsp.ctl)
let mid_p = v(xbsp.mid)
let tn_p = v(xbsp.tn)
let tp_p = v(xbsp.tp)
let late_b_p = v(xbsp.late_b)
let late_p = v(xbsp.late)
let ons_p = v(xbsp.ons)
let off_p = v(xbsp.off)
let in_n = v(inn)
let out_n = v(topn)
let gate_n = v(xbsn.gate)
let top_n = v(xbsn.top)
let bot_n = v(xbsn.bot)
let ctl_n = v(xbsn.ctl)
let mid_n = v(xbsn.mid)
let tn_n = v(xbsn.tn)
let tp_n = v(xbsn.tp)
let late_b_n = v(xbsn.late_b)
let late_n = v(xbsn.late)
let ons_n = v(xbsn.ons)
let off_n = v(xbsn.off)

* highest voltage across two terminals of one device
* Each MIM shares its nodes with a transistor set below (xcon with xdn, xcoff with xng2, xcl with
* xdn, xclt with xln). The poly resistors sit on field oxide, so only their two ends are counted.
let vterm = 0
foreach s p n
  * xsw
  foreach a out_$s gate_$s in_$s bot_$s
    foreach b out_$s gate_$s in_$s bot_$s
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xcb
  foreach a top_$s bot_$s
    foreach b top_$s bot_$s
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xpc
  foreach a top_$s gate_$s supply
    foreach b top_$s gate_$s supply
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xnb
  foreach a bot_$s late_b_$s ground
    foreach b bot_$s late_b_$s ground
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xpg
  foreach a gate_$s ctl_$s top_$s
    foreach b gate_$s ctl_$s top_$s
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xron xroff
  foreach a on_$s ons_$s
    foreach b on_$s ons_$s
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  foreach a on_b_$s off_$s
    foreach b on_b_$s off_$s
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xpz
  foreach a ctl_$s ons_$s supply
    foreach b ctl_$s ons_$s supply
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xnz
  foreach a ctl_$s ons_$s bot_$s ground
    foreach b ctl_$s ons_$s bot_$s ground
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xtn1
  foreach a in_$s late_$s tn_$s ground
    foreach b in_$s late_$s tn_$s ground
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xtn2
  foreach a tn_$s ons_$s bot_$s ground
    foreach b tn_$s ons_$s bot_$s ground
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xtp1
  foreach a in_$s late_b_$s tp_$s supply
    foreach b in_$s late_b_$s tp_$s supply
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xtp2
  foreach a tp_$s off_$s bot_$s supply
    foreach b tp_$s off_$s bot_$s supply
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xng1
  foreach a gate_$s supply mid_$s
    foreach b gate_$s supply mid_$s
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xng2
  foreach a mid_$s off_$s ground
    foreach b mid_$s off_$s ground
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xdn
  foreach a late_b_$s ons_$s ground
    foreach b late_b_$s ons_$s ground
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xdp
  foreach a late_b_$s ons_$s supply
    foreach b late_b_$s ons_$s supply
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xln
  foreach a late_$s late_b_$s ground
    foreach b late_$s late_b_$s ground
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
  * xlp
  foreach a late_$s late_b_$s supply
    foreach b late_$s late_b_$s supply
      let d = vecmax(abs($a - $b))
      let vterm = (vterm + d + abs(vterm - d)) / 2
    end
  end
end
echo "max_terminal_v = $&vterm"

* largest junction forward bias
* n+ in the substrate, p+ in the VDDA n-well, the two isolated p-wells over the VDDA deep n-well,
* and the top-plate n-well with its p+ and the substrate
let vfwd = -1
foreach s p n
  foreach k tn_$s bot_$s ctl_$s mid_$s late_b_$s late_$s in_$s
    let d = vecmax(ground - $k)
    let vfwd = (vfwd + d + abs(vfwd - d)) / 2
  end
  foreach k ctl_$s tp_$s bot_$s late_b_$s late_$s in_$s
    let d = vecmax($k - supply)
    let vfwd = (vfwd + d + abs(vfwd - d)) / 2
  end
  foreach k out_$s in_$s
    let d = vecmax(bot_$s - $k)
    let vfwd = (vfwd + d + abs(vfwd - d)) / 2
  end
  let d = vecmax(mid_$s - gate_$s)
  let vfwd = (vfwd + d + abs(vfwd - d)) / 2
  foreach k supply gate_$s ground
    let d = vecmax($k - top_$s)
    let vfwd = (vfwd + d + abs(vfwd - d)) / 2
  end
end
echo "max_forward_v = $&vfwd"

* how far the sampling driver's outputs pass the rails
let vdrv = vecmax(v(samp) - supply)
let d = vecmax(v(samp_b) - supply)
let vdrv = (vdrv + d + abs(vdrv - d)) / 2
let d = vecmax(ground - v(samp))
let vdrv = (vdrv + d + abs(vdrv - d)) / 2
let d = vecmax(ground - v(samp_b))
let vdrv = (vdrv + d + abs(vdrv - d)) / 2
echo "drive_overshoot_v = $&vdrv"

* on-resistance at mid-scale, from two rising zero crossings 25.6 ns into a window
* The switch current is the source current through 50 ohm. Both are averaged over 10 ns.
let drop_p = v(inp) - v(topp)
let drop_n = v(inn) - v(topn)
let source_p = v(sp) - v(inp)
let source_n = v(sn) - v(inn)
meas tran vp1 avg drop_p from=5775.645n to=5785.645n > /dev/null
meas tran ip1 avg source_p from=5775.645n to=5785.645n > /dev/null
meas tran vn1 avg drop_n from=5775.645n to=5785.645n > /dev/null
meas tran in1 avg source_n from=5775.645n to=5785.645n > /dev/null
meas tran vp2 avg drop_p from=12175.645n to=12185.645n > /dev/null
meas tran ip2 avg source_p from=12175.645n to=12185.645n > /dev/null
meas tran vn2 avg drop_n from=12175.645n to=12185.645n > /dev/null
meas tran in2 avg source_n from=12175.645n to=12185.645n > /dev/null
let ron = 50 * (vp1 / ip1 + vn1 / in1 + vp2 / ip2 + vn2 / in2) / 4
echo "ron_mid_ohm = $&ron"

* tracking error at an input peak 1.5 ns before the window closes, after a full-scale step
let track_diff = v(topp) - v(topn) - v(inp) + v(inn)
meas tran track_end find track_diff at=2993.55n > /dev/null
let track = abs(track_end) * 1000
echo "track_error_mv = $&track"

* THD of the held samples, frames 2 to 65, harmonics 2 to 7
* The window closes 5 ns before each multiple of 200 ns, so linearize picks one held sample a frame.
linearize v(topp) v(topn)
let held = v(topp) - v(topn)
let x = held[2,65]
let x = x - mean(x)
let n = vector(64)
let w = 2 * pi * n / 64
let p1 = mean(x * cos(31 * w))^2 + mean(x * sin(31 * w))^2
let ph = mean(x * cos(2 * w))^2 + mean(x * sin(2 * w))^2
let ph = ph + mean(x * cos(29 * w))^2 + mean(x * sin(29 * w))^2
let ph = ph + mean(x * cos(4 * w))^2 + mean(x * sin(4 * w))^2
let ph = ph + mean(x * cos(27 * w))^2 + mean(x * sin(27 * w))^2
let ph = ph + mean(x * cos(6 * w))^2 + mean(x * sin(6 * w))^2
let ph = ph + mean(x * cos(25 * w))^2 + mean(x * sin(25 * w))^2
let thd = 10 * log10(ph / p1)
let amp = 2 * sqrt(p1)
echo "thd_dbc = $&thd"
echo "held_amplitude_v = $&amp"
.endc
.end
