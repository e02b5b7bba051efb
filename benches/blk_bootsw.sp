* blk_bootsw: bootstrapped switch pair sampling a 2.42 MHz sine, on-resistance and calibration switch

* supplies, the switches on their own source for their energy
vdd vdda 0 {vdd}
vdds vdds 0 {vdd}
vss vssa 0 0
vcmsrc vcm0 0 0.9
rvcm vcm0 vcm 10
lvcm vcm vcmr 2n

* sampling control: 40 ns window every 200 ns, through a two-inverter driver
* The window closes 5 ns before each multiple of 200 ns, so linearize picks one held sample a frame.
vsmp s0 0 pulse(0 {vdd} 155n 100p 100p 39.9n 200n)
xd1n s1 s0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p s1 s0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2n on s1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2p on s1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3n on_b on vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3p on_b on vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input: 31/64 of 5 MS/s, 1.6 Vpp differential, 50 ohm a side
vsp sp 0 sin(0.9 0.4 2.421875meg)
vsn sn 0 sin(0.9 -0.4 2.421875meg)
rsp sp inp 50
rsn sn inn 50

* switches under test into the stage-1 top plates, with the calibration switch off on the same nets
xswp inp topp on on_b vdds vssa bootsw
xswn inn topn on on_b vdds vssa bootsw
xctp topp vssa sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8
xctn topn vssa sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8
cpp topp vssa 60f
cpn topn vssa 60f
vcoff cof 0 0
vcoffb cofb 0 {vdd}
xcal topp topn vcmr cof cofb vdda vssa calsw

* on-resistance at 0.5, 0.9 and 1.3 V: 100 uA drawn through each switch
vr1 r1 0 0.5
vr2 r2 0 0.9
vr3 r3 0 1.3
xr1 r1 o1 on on_b vdda vssa bootsw
xr2 r2 o2 on on_b vdda vssa bootsw
xr3 r3 o3 on on_b vdda vssa bootsw
xc1 o1 vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 o2 vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3 o3 vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
ir1 o1 k1 100u
ir2 o2 k2 100u
ir3 o3 k3 100u
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0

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
tran 200n 13.2u 0 50p

* on-resistance and gate drive at the end of a window
meas tran a1 find v(r1) at=13.194u
meas tran b1 find v(o1) at=13.194u
meas tran a2 find v(r2) at=13.194u
meas tran b2 find v(o2) at=13.194u
meas tran a3 find v(r3) at=13.194u
meas tran b3 find v(o3) at=13.194u
meas tran vg find v(xr2.gate) at=13.194u
let ron_ohm = (a2 - b2) / 100u
let ron_min_ohm = (a1 - b1) / 100u
let ron_max_ohm = (a3 - b3) / 100u
let ron_var_pct = (ron_max_ohm - ron_min_ohm) / ron_ohm * 100
let gate_drive_v = vg - 0.9
meas tran c1 find v(q1) at=13.194u
meas tran d1 find v(qo1) at=13.194u
meas tran c2 find v(q2) at=13.194u
meas tran d2 find v(qo2) at=13.194u
meas tran c3 find v(q3) at=13.194u
meas tran d3 find v(qo3) at=13.194u
let ron_cal_ohm = abs(c1 - d1) / 100u
if abs(c2 - d2) / 100u > ron_cal_ohm
  let ron_cal_ohm = abs(c2 - d2) / 100u
end
if abs(c3 - d3) / 100u > ron_cal_ohm
  let ron_cal_ohm = abs(c3 - d3) / 100u
end
print ron_ohm ron_min_ohm ron_max_ohm ron_var_pct gate_drive_v ron_cal_ohm

* switch energy per frame, both sides
meas tran qs integ i(vdds) from=5u to=13u
let vsup = v(vdda)
let energy_pj = -qs * vsup[0] / 40 * 1e12
print energy_pj

* THD of the held samples, frames 2 to 65, harmonics 2 to 7
linearize v(topp) v(topn)
let held = v(topp) - v(topn)
let s = held[2,65]
let s = s - mean(s)
let n = vector(64)
let w = 2 * pi * n / 64
let p1 = mean(s * cos(31 * w))^2 + mean(s * sin(31 * w))^2
let ph = mean(s * cos(2 * w))^2 + mean(s * sin(2 * w))^2
let ph = ph + mean(s * cos(29 * w))^2 + mean(s * sin(29 * w))^2
let ph = ph + mean(s * cos(4 * w))^2 + mean(s * sin(4 * w))^2
let ph = ph + mean(s * cos(27 * w))^2 + mean(s * sin(27 * w))^2
let ph = ph + mean(s * cos(6 * w))^2 + mean(s * sin(6 * w))^2
let ph = ph + mean(s * cos(25 * w))^2 + mean(s * sin(25 * w))^2
let thd_db = 10 * log10(ph / p1)
let amp_v = 2 * sqrt(p1)
print thd_db amp_v
.endc
.end
