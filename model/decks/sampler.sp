* Bootstrapped switches on the stage-1 array, sampling a -1 dBFS differential sine at 5/11 of 5 MS/s
* for 11 frames, whose held samples go to the harmonic fit. Eleven samples keep harmonics 2 to 5
* on bins of their own.
* Gear with a 400 ps step limit, as in the stress bench: trapezoidal steps ring on the switch's
* floating nodes.
.options method=gear
.param amplitude = {0.8 * 10**(-1/20)}
.param fin = {5e6 * 5 / 11}
.csparam amplitude_v = {amplitude}
.csparam fin_hz = {fin}

* on-chip decoupling, as in the converter
xdcm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrp1 vrefp1 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrn1 vrefn1 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vhi hi 0 {vdd}
vlo lo 0 0

* input, 50 ohm a side
vsp sp 0 sin({vcm} {amplitude/2} {fin})
vsn sn 0 sin({vcm} {-amplitude/2} {fin})
rsp sp inp 50
rsn sn inn 50

* sampling phase, 40 ns windows closing at 195 ns + k x 200 ns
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
save topp topn
tran 1n 2.201u 0 400p
let held = v(topp) - v(topn)
let k = 0
while k < 11
  let tread = k * 200n + 199n
  meas tran x find held at=$&tread > /dev/null
  set index = "$&k"
  set name = held_{$index}
  let $name = x
  print $name
  let k = k + 1
end
print amplitude_v fin_hz
.endc
.end
