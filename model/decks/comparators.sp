* comp1 on the stage-1 top plates with its trim DAC, comp2 on the stage-2 top plates, both clocked
* through clkbuf: offsets by bisection, comp1 at trim codes 32 and 24, and noise estimates from
* frozen copies.
.csparam vdd_level = {vdd}
.csparam vcm_level = {vcm}

* 100 MHz clock through 50 ohm, rising edges at 5 ns + n x 10 ns
vclk clks 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk clks clkin 50
ven en 0 {vddd}
xclk clkin clk en en clk1 clk2 vdda vssa clkbuf
vhi hi 0 {vdd}
vlo lo 0 0

* Sampling and stage-2 top switches close at 21.5 ns, after the bootstrap capacitors have charged
vsamp esamp 0 pwl(0 0 21.5n 0 21.6n {vddd})
vtop etop 0 pwl(0 {vddd} 21.5n {vddd} 21.6n 0)
xdsamp esamp samp samp_b vdda vssa drv wn=1
xdtop etop top top_b vdda vssa drv wn=1

* trim code 32, then 24 from 146.5 ns, four cycles before the second comp1 search
vb5 e5 0 pwl(0 {vddd} 146.5n {vddd} 146.6n 0)
vb4 e4 0 pwl(0 0 146.5n 0 146.6n {vddd})
vb3 e3 0 pwl(0 0 146.5n 0 146.6n {vddd})
vb2 e2 0 0
vb1 e1 0 0
vb0 e0 0 0
xd5 e5 b5 b5_b vdda vssa drv wn=1
xd4 e4 b4 b4_b vdda vssa drv wn=1
xd3 e3 b3 b3_b vdda vssa drv wn=1
xd2 e2 b2 b2_b vdda vssa drv wn=1
xd1 e1 b1 b1_b vdda vssa drv wn=1
xd0 e0 b0 b0_b vdda vssa drv wn=1

* inputs, moved by the searches
vinp inps 0 pwl(0 {vcm} 1u {vcm})
vinn inns 0 pwl(0 {vcm} 1u {vcm})
rinp inps inp 50
rinn inns inn 50
vrsp r2ps 0 pwl(0 {vcm} 1u {vcm})
vrsn r2ns 0 pwl(0 {vcm} 1u {vcm})
rr2p r2ps r2p 50
rr2n r2ns r2n 50

* stage 1 as in the trim frames: bottoms at VCM, resamp in reset, calibration switches open
xbsp inp topp samp samp_b vdda vssa bootsw
xbsn inn topn samp samp_b vdda vssa bootsw
xcal topp topn vcm lo hi vdda vssa calsw
xdac1 topp topn aoutp aoutn vrefp1 vrefn1 vcm
+ lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi
+ hi lo hi lo hi lo hi lo hi lo
+ lo hi hi lo vdda vssa cdac1
xamp topp topn aoutp aoutn vcm lo hi hi lo hi lo bias_ok vdda vssa resamp
xcmp1 topp topn trimp trimn clk1 out1 out1_b vdda vssa comp1
xtrim b5 b5_b b4 b4_b b3 b3_b b2 b2_b b1 b1_b b0 b0_b trimp trimn vrefp1 vssa trimdac
cwo1 out1 vssa 10f
cwo1b out1_b vssa 10f

* stage 2 after its sampling edge: bottoms track the ramp in place of the OTA outputs, tops float
xdac2 t2p t2n r2p r2n vrefp2 vrefn2 vcm top top_b hi lo
+ lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi vdda vssa cdac2
xcmp2 t2p t2n clk2 out2 out2_b vdda vssa comp2
cwo2 out2 vssa 10f

* noise copies, frozen early in evaluation: clock high, integrating nodes held near VDDA by noiseless loads
vnz1 nz1 vcm dc 0 ac 1
vnz2 nz2 vcm dc 0 ac 1
vnzd nzd 0 {vdd}
xnz1 nz1 vcm trimp trimn nzd nz1o nz1ob nzd vssa comp1
rnz1p nzd xnz1.dp 1.5k noisy=0
rnz1n nzd xnz1.dn 1.5k noisy=0
xnz2 nz2 vcm nzd nz2o nz2ob nzd vssa comp2
rnz2p nzd xnz2.dp 1k noisy=0
rnz2n nzd xnz2.dn 1k noisy=0

.control
set num_threads=1
save clk1 clk2 out1 out2 topp topn t2p t2n xcmp1.dp xcmp1.dn xcmp2.dp xcmp2.dn
let vhalf = vdd_level / 2
let vlow = vdd_level - 0.5

* Bisection, one firing a cycle: comp1 at code 32 and comp2 together from the edge at 45 ns, comp1
* at code 24 from 195 ns. A firing reads its decision 4 ns after the edge, and the input moves
* 0.2 ns later. The bounds are the top-plate differences 50 ps before each firing, so the input's
* settling enters the threshold only through the order of the steps.
let steps = 10
let lo = vector(3)
let hi = vector(3)
let lo[0] = -0.064
let lo[1] = -0.064
let lo[2] = -0.032
let hi[0] = 0.064
let hi[1] = 0.064
let hi[2] = 0.032
let level1 = 0
let level2 = 0
let half1 = 0.032
let half2 = 0.016
let tfire = 45n
stop when time = 49n
tran 1n 300n 0 1n
let n = 0
while n < 2 * steps
  let tread = tfire + 4n
  let tin = tfire - 50p
  let vid1 = v(topp) - v(topn)
  let vid2 = v(t2p) - v(t2n)
  meas tran d1 find v(out1) at=$&tread > /dev/null
  meas tran x1 find vid1 at=$&tin > /dev/null
  let w = 0
  if n >= steps
    let w = 1
  end
  if d1 > vhalf
    let hi[w] = (hi[w] + x1 - abs(hi[w] - x1)) / 2
    let level1 = level1 - half1
  else
    let lo[w] = (lo[w] + x1 + abs(lo[w] - x1)) / 2
    let level1 = level1 + half1
  end
  let half1 = half1 / 2
  if n < steps
    meas tran d2 find v(out2) at=$&tread > /dev/null
    meas tran x2 find vid2 at=$&tin > /dev/null
    if d2 > vhalf
      let hi[2] = (hi[2] + x2 - abs(hi[2] - x2)) / 2
      let level2 = level2 - half2
    else
      let lo[2] = (lo[2] + x2 + abs(lo[2] - x2)) / 2
      let level2 = level2 + half2
    end
    let half2 = half2 / 2
  end

  * the first comp1 search hands over to the second, which starts again at the centre
  let tnext = tfire + 10n
  if n = steps - 1
    let level1 = 0
    let half1 = 0.032
    let tnext = 195n
  end
  let tmove = tread + 0.2n
  let tmove2 = tmove + 0.1n
  let p1 = vcm_level + level1 / 2
  let n1 = vcm_level - level1 / 2
  let p2 = vcm_level + level2 / 2
  let n2 = vcm_level - level2 / 2
  alter @vinp[pwl] = [ 0 $&vcm_level $&tmove $&vcm_level $&tmove2 $&p1 ]
  alter @vinn[pwl] = [ 0 $&vcm_level $&tmove $&vcm_level $&tmove2 $&n1 ]
  alter @vrsp[pwl] = [ 0 $&vcm_level $&tmove $&vcm_level $&tmove2 $&p2 ]
  alter @vrsn[pwl] = [ 0 $&vcm_level $&tmove $&vcm_level $&tmove2 $&n2 ]
  let tfire = tnext
  let tstop = tfire + 4.5n
  if n < 2 * steps - 1
    stop when time = $&tstop
  end
  resume
  let n = n + 1
end

* a search that never crossed its threshold has a bound at its window's edge
let edge = 0
if lo[0] <= -0.064
  let edge = 1
end
if hi[0] >= 0.064
  let edge = 1
end
if lo[1] <= -0.064
  let edge = 1
end
if hi[1] >= 0.064
  let edge = 1
end
if lo[2] <= -0.032
  let edge = 1
end
if hi[2] >= 0.032
  let edge = 1
end
if edge > 0
  echo "Error: a comparator search did not cross its threshold"
end
let comp1_offset_v = (lo[0] + hi[0]) / 2
let comp1_offset_code24_v = (lo[1] + hi[1]) / 2
let comp2_offset_v = (lo[2] + hi[2]) / 2
let comp1_bracket_v = hi[0] - lo[0]
let comp2_bracket_v = hi[2] - lo[2]
print comp1_offset_v comp1_offset_code24_v comp2_offset_v comp1_bracket_v comp2_bracket_v

* integration time of each comparator at its first firing, for the noise bandwidth
meas tran tia trig v(clk1) val=vhalf rise=1 td=44n targ v(xcmp1.dp) val=vlow fall=1 td=44n > /dev/null
meas tran tib trig v(clk1) val=vhalf rise=1 td=44n targ v(xcmp1.dn) val=vlow fall=1 td=44n > /dev/null
meas tran tja trig v(clk2) val=vhalf rise=1 td=44n targ v(xcmp2.dp) val=vlow fall=1 td=44n > /dev/null
meas tran tjb trig v(clk2) val=vhalf rise=1 td=44n targ v(xcmp2.dn) val=vlow fall=1 td=44n > /dev/null
let comp1_tint_ps = (tia + tib) / 2 * 1e12
let comp2_tint_ps = (tja + tjb) / 2 * 1e12
print comp1_tint_ps comp2_tint_ps
let fmax1 = 1 / (tia + tib)
let fmax2 = 1 / (tja + tjb)
set fmax1s = "$&fmax1"
set fmax2s = "$&fmax2"
destroy all

* noise estimates: input-referred noise while integrating, 1 kHz to 1/(2 Tint)
delete all
noise v(xnz1.dp, xnz1.dn) vnz1 dec 20 1e3 $fmax1s
setplot noise2
let comp1_noise_v = inoise_total
print comp1_noise_v
noise v(xnz2.dp, xnz2.dn) vnz2 dec 20 1e3 $fmax2s
setplot noise4
let comp2_noise_v = inoise_total
print comp2_noise_v
.endc
.end
