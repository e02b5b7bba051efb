* blk_trimdac: trim DAC transfer, reference current, and settling into comp1 after the search's code steps
.include $ROOT/benches/levels.inc

* comp1 on its own supply
vddc vddc 0 {vdd}

* Code as a voltage, stepped 1.5 ns after each rising edge as the sequencer does. Every code
* holds 100 ns, and the steps cover the search's moves, the MSB transitions and full scale.
vcode code 0 dc 0 pwl(0 32 106.5n 32 106.501n 48 206.5n 48 206.501n 16 306.5n 16 306.501n 48
+ 406.5n 48 406.501n 40 506.5n 40 506.501n 36 606.5n 36 606.501n 31 706.5n 31 706.501n 32
+ 806.5n 32 806.501n 31 906.5n 31 906.501n 15 1006.5n 15 1006.501n 16 1106.5n 16 1106.501n 15
+ 1206.5n 15 1206.501n 47 1306.5n 47 1306.501n 48 1406.5n 48 1406.501n 47
+ 1506.5n 47 1506.501n 0 1606.5n 0 1606.501n 32 1706.5n 32 1706.501n 63 1806.5n 63 1806.501n 32
+ 1906.5n 32 1906.501n 16 2006.5n 16 2006.501n 24 2106.5n 24 2106.501n 20
+ 2206.5n 20 2206.501n 0 2306.5n 0 2306.501n 63 2406.5n 63 2406.501n 0)

* bit lines through the switch drivers
bb5 d5 0 v={vdd}*(floor(v(code)/32+1e-6)-2*floor(v(code)/64+1e-6))
bb4 d4 0 v={vdd}*(floor(v(code)/16+1e-6)-2*floor(v(code)/32+1e-6))
bb3 d3 0 v={vdd}*(floor(v(code)/8+1e-6)-2*floor(v(code)/16+1e-6))
bb2 d2 0 v={vdd}*(floor(v(code)/4+1e-6)-2*floor(v(code)/8+1e-6))
bb1 d1 0 v={vdd}*(floor(v(code)/2+1e-6)-2*floor(v(code)/4+1e-6))
bb0 d0 0 v={vdd}*(floor(v(code)+1e-6)-2*floor(v(code)/2+1e-6))
xd5 d5 b5 b5_b vdda vssa drv wn=1
xd4 d4 b4 b4_b vdda vssa drv wn=1
xd3 d3 b3 b3_b vdda vssa drv wn=1
xd2 d2 b2 b2_b vdda vssa drv wn=1
xd1 d1 b1 b1_b vdda vssa drv wn=1
xd0 d0 b0 b0_b vdda vssa drv wn=1

xdac b5 b5_b b4 b4_b b3 b3_b b2 b2_b b1 b1_b b0 b0_b trimp trimn vrefp1 vssa trimdac

* load: comp1 firing every cycle, its inputs on 4.4 pF top plates held at VCM
vck cks 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rck cks clkin 50
xclk clkin clk vddc vssa clk1 clk2 vddc vssa clkbuf
rtp vcm inp 500
rtn vcm inn 500
xcp inp vssa sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8
xcn inn vssa sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8
xcmp inp inn trimp trimn clk1 out out_b vddc vssa comp1
cout out vssa 10f
coutb out_b vssa 10f

.control
set num_threads=1
let stepconst = 1

* transfer over all codes
dc vcode 0 63 1
let vd = v(trimp) - v(trimn)
let stepv = (vd[63] - vd[0]) / 63
let steps = vd[1,63] - vd[0,62]
let dnl = steps / stepv - 1
let step_mv = stepv * 1000
let stepconst = stepv
let range_mv = 31.5 * step_mv
let dnl_max_lsb = vecmax(dnl)
let dnl_min_lsb = vecmin(dnl)
let code_inl = vd - (vd[0] + stepv * v(code))
let inl_lsb = vecmax(abs(code_inl)) / stepv
let vpm = v(trimp)
let vnm = v(trimn)
let cm = (vpm + vnm) / 2
let cm_v = (cm[31] + cm[32]) / 2
let cm_spread_mv = (vecmax(cm) - vecmin(cm)) * 1000
let iref = -i(vrp1)
let reference_ua = vecmax(iref) * 1e6
print step_mv range_mv dnl_max_lsb dnl_min_lsb inl_lsb cm_v cm_spread_mv reference_ua

* Settling: each step's error just before the first vote (R4, 38.5 ns after the code changes)
* against its value 50 ns later, at the same phase of the comparator clock. The search and the
* start of a calibration move the code by at most 32; larger steps only follow TRIM_LOAD.
tran 0.1n 2.5u 0 2n
let vt = v(trimp) - v(trimn)
compose seq values 32 48 16 48 40 36 31 32 31 15 16 15 47 48 47 0 32 63 32 16 24 20 0 63 0
let worst = 0
let worst_large = 0
let k = 1
while k < length(seq)
  let tvote = 5n + k * 100n + 39.9n
  let tlate = tvote + 50n
  meas tran vvote find vt at=$&tvote
  meas tran vlate find vt at=$&tlate
  let err = abs(vvote - vlate) / stepconst
  let from = seq[k - 1]
  let to = seq[k]
  echo "code $&from to $&to: $&err steps short at the first vote"
  if abs(to - from) > 32
    if err > worst_large
      let worst_large = err
    end
  else
    if err > worst
      let worst = err
    end
  end
  let k = k + 1
end
let settle_steps = worst
let settle_large_steps = worst_large
print settle_steps settle_large_steps
.endc
.end
