* blk_trimdac: trim DAC transfer, settling into comp1 and supply current

* supplies
vdd vdda 0 {vdd}
vddc vddc 0 {vdd}
vss vssa 0 0
vcmsrc vcm0 0 0.9
rvcm vcm0 vcm 10

* code source: swept in .dc, steps 31 to 32 and back in .tran
vcode code 0 dc 0 pwl(0 31 60n 31 60.1n 32 160n 32 160.1n 31)

* bit drivers, each through 1 k into the DAC
bb5 d5 0 v={vdd}*(floor(v(code)/32+1e-6)-2*floor(v(code)/64+1e-6))
bb4 d4 0 v={vdd}*(floor(v(code)/16+1e-6)-2*floor(v(code)/32+1e-6))
bb3 d3 0 v={vdd}*(floor(v(code)/8+1e-6)-2*floor(v(code)/16+1e-6))
bb2 d2 0 v={vdd}*(floor(v(code)/4+1e-6)-2*floor(v(code)/8+1e-6))
bb1 d1 0 v={vdd}*(floor(v(code)/2+1e-6)-2*floor(v(code)/4+1e-6))
bb0 d0 0 v={vdd}*(floor(v(code)+1e-6)-2*floor(v(code)/2+1e-6))
bc5 d5_b 0 v={vdd}-v(d5)
bc4 d4_b 0 v={vdd}-v(d4)
bc3 d3_b 0 v={vdd}-v(d3)
bc2 d2_b 0 v={vdd}-v(d2)
bc1 d1_b 0 v={vdd}-v(d1)
bc0 d0_b 0 v={vdd}-v(d0)
r5 d5 b5 1k
r4 d4 b4 1k
r3 d3 b3 1k
r2 d2 b2 1k
r1 d1 b1 1k
r0 d0 b0 1k
r5b d5_b b5_b 1k
r4b d4_b b4_b 1k
r3b d3_b b3_b 1k
r2b d2_b b2_b 1k
r1b d1_b b1_b 1k
r0b d0_b b0_b 1k

xdac b5 b5_b b4 b4_b b3 b3_b b2 b2_b b1 b1_b b0 b0_b trimp trimn vdda vssa trimdac

* load: comp1 on its own supply, firing at 100 MHz with its inputs on 4.4 pF top plates at VCM
vck ck0 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xi1n ck1 ck0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p ck1 ck0 vddc vddc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n clk ck1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2p clk ck1 vddc vddc sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rtp vcm inp 500
rtn vcm inn 500
xcp inp vssa sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8
xcn inn vssa sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8
xcmp inp inn trimp trimn clk out out_b vddc vssa comp1
cout out 0 5f
coutb out_b 0 5f

.control
set num_threads=1

* transfer over all codes
dc vcode 0 63 1
let vd = v(trimp) - v(trimn)
let stepv = (vd[63] - vd[0]) / 63
let steps = vd[1,63] - vd[0,62]
let dnl = steps / stepv - 1
let step_mv = stepv * 1000
let range_mv = 31.5 * step_mv
let dnl_max_lsb = vecmax(dnl)
let dnl_min_lsb = vecmin(dnl)
let code_inl = vd - (vd[0] + stepv * v(code))
let inl_lsb = vecmax(abs(code_inl)) / stepv
let vpm = v(trimp)
let vnm = v(trimn)
let cm_v = (vpm[31] + vnm[31]) / 2
let idd = -i(vdd)
let supply_dc_ua = vecmax(idd) * 1e6
print step_mv range_mv dnl_max_lsb dnl_min_lsb inl_lsb cm_v supply_dc_ua

* settling into the comparator after 31 -> 32 and 32 -> 31
tran 20p 260n
let vt = v(trimp) - v(trimn)
meas tran vup find vt at=100n
meas tran vupf find vt at=159n
meas tran vdn find vt at=200n
meas tran vdnf find vt at=259n
let settle_up_mv = abs(vup - vupf) * 1000
let settle_dn_mv = abs(vdn - vdnf) * 1000
print settle_up_mv settle_dn_mv
.endc
.end
