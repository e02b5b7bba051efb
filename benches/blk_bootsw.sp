Motnull bootstrapped switch pair sampling a 2.42 MHz sine into the stage-1 array
* The load is the converter's own: cdac1 with every group at VCM, comp1 idle, calsw off and resamp
* in reset. Three more calibration switches, always on, give its on-resistance.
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

* switches under test, on their own source for their energy
vdds vdds 0 {vdd}
xbsp inp topp samp samp_b vdds vssa bootsw
xbsn inn topn samp samp_b vdds vssa bootsw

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

* calibration switch on-resistance at 0.5, 0.9 and 1.3 V, 100 uA, always on
vq1 q1 0 0.5
vq2 q2 0 0.9
vq3 q3 0 1.3
vcon con 0 {vdd}
vconb conb 0 0
xq1 qo1 qn1 q1 con conb vdda vssa calsw
xq2 qo2 qn2 q2 con conb vdda vssa calsw
xq3 qo3 qn3 q3 con conb vdda vssa calsw
iq1 qo1 0 100u
iq2 qo2 0 100u
iq3 qo3 0 100u
cq1 qn1 0 100f
cq2 qn2 0 100f
cq3 qn3 0 100f

.control
set num_threads=1
save sp sn inp inn topp topn samp vdds vdds#branch xbsp.gate xbsp.bot q1 qo1 q2 qo2 q3 qo3
tran 200n 13.2u 0 400p

* on-resistance from the source current through 50 ohm, where the input crosses 0.9 V, 0.6 V
* and 1.2 V inside a window, averaged over 4 ns
let drop_p = v(inp) - v(topp)
let source_p = v(sp) - v(inp)
meas tran vmid avg drop_p from=5778.645n to=5782.645n > /dev/null
meas tran imid avg source_p from=5778.645n to=5782.645n > /dev/null
meas tran vlow avg drop_p from=3976.3n to=3980.3n > /dev/null
meas tran ilow avg source_p from=3976.3n to=3980.3n > /dev/null
meas tran vhigh avg drop_p from=10376.3n to=10380.3n > /dev/null
meas tran ihigh avg source_p from=10376.3n to=10380.3n > /dev/null
let ron_ohm = 50 * vmid / imid
let ron_low_ohm = 50 * vlow / ilow
let ron_high_ohm = 50 * vhigh / ihigh
echo "ron_ohm = $&ron_ohm"
echo "ron_low_ohm = $&ron_low_ohm"
echo "ron_high_ohm = $&ron_high_ohm"

* gate drive at mid-scale
let drive = v(xbsp.gate) - v(xbsp.bot)
meas tran gate_drive_v find drive at=5780.645n

* calibration switch
meas tran c1 find v(q1) at=13.194u > /dev/null
meas tran d1 find v(qo1) at=13.194u > /dev/null
meas tran c2 find v(q2) at=13.194u > /dev/null
meas tran d2 find v(qo2) at=13.194u > /dev/null
meas tran c3 find v(q3) at=13.194u > /dev/null
meas tran d3 find v(qo3) at=13.194u > /dev/null
let ron_cal_ohm = abs(c1 - d1) / 100u
if abs(c2 - d2) / 100u > ron_cal_ohm
  let ron_cal_ohm = abs(c2 - d2) / 100u
end
if abs(c3 - d3) / 100u > ron_cal_ohm
  let ron_cal_ohm = abs(c3 - d3) / 100u
end
echo "ron_cal_ohm = $&ron_cal_ohm"

* switch energy per frame, both sides
meas tran qs integ i(vdds) from=5u to=13u > /dev/null
let vsup = v(vdds)
let energy_pj = -qs * vsup[0] / 40 * 1e12
echo "energy_pj = $&energy_pj"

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
let thd_db = 10 * log10(ph / p1)
let amp_v = 2 * sqrt(p1)
echo "thd_db = $&thd_db"
echo "amp_v = $&amp_v"
.endc
.end
