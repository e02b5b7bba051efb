Motnull trim: comp1 trim search as the sequencer runs it, then the residual offset, trim step and range
.include $ROOT/benches/levels.inc

* Threshold searches: firings of each, the falling edges before their first firings, their
* windows, and the step expected between codes (it only centres the later windows)
.param nsar1=8 nsar2=9 tsar1=450n tsar2={tsar1+nsar1*10n+40n} tsar3={tsar2+nsar1*10n+40n}
.param window1=3m window2=16m step_guess=1.8m
.csparam nsar1 = {nsar1}
.csparam nsar2 = {nsar2}
.csparam tsar1 = {tsar1}
.csparam tsar2 = {tsar2}
.csparam tsar3 = {tsar3}
.csparam window1 = {window1}
.csparam window2 = {window2}
.csparam step_guess = {step_guess}
.csparam vhalf = {vdd/2}
.csparam vddd_level = {vddd}
.csparam vcm_level = {vcm}

* 100 MHz clock with 100 ps edges through 50 ohm, rising edges at 5 ns + n x 10 ns. The pulse
* source puts breakpoints on every edge: without them the time step can cross a comparator
* evaluation, and comp1 then decides on integration error instead of its input.
vclk clks 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk clks clkin 50
xclk clkin clk en1 vssa clk1 clk2 vdda vssa clkbuf

* Sequencer outputs change 1.5 ns after their edge, with 100 ps edges, as the d_cosim bridge
* drives them. Search step s sets its code at R0 = 5 ns + s x 70 ns and fires comp1 at R4, R5
* and R6. The sequencer leaves three more idle cycles before the next code, which we skip
* because the DAC has long settled from the votes by then. Three threshold searches follow, with
* cal open and the sampling switches closed.
ven1 een1 0 pwl(0 0 41.5n 0 41.6n {vddd} 71.5n {vddd} 71.6n 0 111.5n 0 111.6n {vddd} 141.5n {vddd} 141.6n 0
+ 181.5n 0 181.6n {vddd} 211.5n {vddd} 211.6n 0 251.5n 0 251.6n {vddd} 281.5n {vddd} 281.6n 0
+ 321.5n 0 321.6n {vddd} 351.5n {vddd} 351.6n 0 391.5n 0 391.6n {vddd} 421.5n {vddd} 421.6n 0
+ {tsar1+1.5n} 0 {tsar1+1.6n} {vddd} {tsar1+nsar1*10n+1.5n} {vddd} {tsar1+nsar1*10n+1.6n} 0
+ {tsar2+1.5n} 0 {tsar2+1.6n} {vddd} {tsar2+nsar1*10n+1.5n} {vddd} {tsar2+nsar1*10n+1.6n} 0
+ {tsar3+1.5n} 0 {tsar3+1.6n} {vddd} {tsar3+nsar2*10n+1.5n} {vddd} {tsar3+nsar2*10n+1.6n} 0)
vcal ecal 0 pwl(0 {vddd} 431.5n {vddd} 431.6n 0)
vsamp esamp 0 pwl(0 0 436.5n 0 436.6n {vddd})
vb5 e5 0 pwl(0 {vddd} 1u {vddd})
vb4 e4 0 pwl(0 0 1u 0)
vb3 e3 0 pwl(0 0 1u 0)
vb2 e2 0 pwl(0 0 1u 0)
vb1 e1 0 pwl(0 0 1u 0)
vb0 e0 0 pwl(0 0 1u 0)

* switch drivers
xdcal ecal cal cal_b vdda vssa drv wn=1
xdsamp esamp samp samp_b vdda vssa drv wn=1
xden1 een1 en1 en1_b vdda vssa drv wn=1
xd5 e5 b5 b5_b vdda vssa drv wn=1
xd4 e4 b4 b4_b vdda vssa drv wn=1
xd3 e3 b3 b3_b vdda vssa drv wn=1
xd2 e2 b2 b2_b vdda vssa drv wn=1
xd1 e1 b1 b1_b vdda vssa drv wn=1
xd0 e0 b0 b0_b vdda vssa drv wn=1

* input through 50 ohm per side, at VCM until the threshold searches
vinp inps 0 pwl(0 {vcm} 1u {vcm})
vinn inns 0 pwl(0 {vcm} 1u {vcm})
rinp inps inp 50
rinn inns inn 50

* stage 1 as in the trim frames: bottoms at VCM, resamp in reset. These lines are static during
* the search, so they are tied to the rails instead of going through drivers.
xbsp inp topp samp samp_b vdda vssa bootsw
xbsn inn topn samp samp_b vdda vssa bootsw
xcal topp topn vcm cal cal_b vdda vssa calsw
xdac1 topp topn aoutp aoutn vrefp1 vrefn1 vcm
+ vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda
+ vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda
+ vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa
+ vssa vdda vdda vssa vdda vssa cdac1
xamp topp topn aoutp aoutn vcm vssa vdda vdda vssa vdda vssa bias_ok vdda vssa resamp

* comparator, trim DAC and the sequencer's input wire
xcmp1 topp topn trimp trimn clk1 out out_b vdda vssa comp1
xtrim b5 b5_b b4 b4_b b3 b3_b b2 b2_b b1 b1_b b0 b0_b trimp trimn vrefp1 vssa trimdac
cwo out vssa 10f
cwob out_b vssa 10f

.control
set num_threads=1
save v(out)

* search state
let trim = 32
let trial = 32
let code = 32
let next = 32
let cfinal = 0
let ccode = 0
let tchange = 0
let tnext = 0
let tstop = tsar3 + nsar2 * 10n + 2n
stop when time = 69n
tran 1n $&tstop 0 5n

* binary search, as the sequencer runs it
let step_index = 0
while step_index < 6
  let tstep = 5n + step_index * 70n
  let tvote = tstep + 43.5n
  meas tran vote1 find v(out) at=$&tvote
  let tvote = tstep + 53.5n
  meas tran vote2 find v(out) at=$&tvote
  let tvote = tstep + 63.5n
  meas tran vote3 find v(out) at=$&tvote
  let votes = (vote1 gt vhalf) + (vote2 gt vhalf) + (vote3 gt vhalf)
  echo "search code $&trim votes $&votes"
  if votes >= 2
    let trim = trim - trial
  end
  let trial = floor(trial / 2)
  let trim = trim + trial
  let next = trim
  let tchange = tstep + 71.5n
  let tnext = tstep + 134n
  if step_index = 5
    let cfinal = trim
    let tnext = tsar1 + 8.6n
  end
  let tchange2 = tchange + 0.1n
  let o5 = vddd_level * (floor(code / 32) - 2 * floor(code / 64))
  let o4 = vddd_level * (floor(code / 16) - 2 * floor(code / 32))
  let o3 = vddd_level * (floor(code / 8) - 2 * floor(code / 16))
  let o2 = vddd_level * (floor(code / 4) - 2 * floor(code / 8))
  let o1 = vddd_level * (floor(code / 2) - 2 * floor(code / 4))
  let o0 = vddd_level * (code - 2 * floor(code / 2))
  let n5 = vddd_level * (floor(next / 32) - 2 * floor(next / 64))
  let n4 = vddd_level * (floor(next / 16) - 2 * floor(next / 32))
  let n3 = vddd_level * (floor(next / 8) - 2 * floor(next / 16))
  let n2 = vddd_level * (floor(next / 4) - 2 * floor(next / 8))
  let n1 = vddd_level * (floor(next / 2) - 2 * floor(next / 4))
  let n0 = vddd_level * (next - 2 * floor(next / 2))
  alter @vb5[pwl] = [ 0 $&o5 $&tchange $&o5 $&tchange2 $&n5 ]
  alter @vb4[pwl] = [ 0 $&o4 $&tchange $&o4 $&tchange2 $&n4 ]
  alter @vb3[pwl] = [ 0 $&o3 $&tchange $&o3 $&tchange2 $&n3 ]
  alter @vb2[pwl] = [ 0 $&o2 $&tchange $&o2 $&tchange2 $&n2 ]
  alter @vb1[pwl] = [ 0 $&o1 $&tchange $&o1 $&tchange2 $&n1 ]
  alter @vb0[pwl] = [ 0 $&o0 $&tchange $&o0 $&tchange2 $&n0 ]
  let code = next
  stop when time = $&tnext
  resume
  let step_index = step_index + 1
end

* Threshold searches. comp1 fires once a cycle on the top plates, and every decision halves the
* window: a one moves the input down. The input moves 0.2 ns after each decision is read, which
* leaves it 6 ns to settle before the next firing. A search that answers the same way every time
* has its threshold outside the window, so it saturates. The first runs at the final code around
* zero input, the second at the neighbour code on the other side of zero, and the third 24 codes
* away, each around the threshold that the expected step predicts.
if cfinal < 32
  let ccode = cfinal + 24
else
  let ccode = cfinal - 24
end
let saturated = 0
let vthr_final = 0
let vthr_near = 0
let vthr_far = 0
let ncode = 0
let level = 0
let centre = 0
let search = 1
while search <= 3
  let nsar = nsar1
  let window = window1
  let tsar = tsar1
  let scode = cfinal
  if search = 2
    let tsar = tsar2
    let scode = ncode
  end
  if search = 3
    let nsar = nsar2
    let window = window2
    let tsar = tsar3
    let scode = ccode
  end
  let lo = centre - window
  let hi = centre + window
  let ones = 0
  let k = 0
  while k < nsar
    let tdec = tsar + 8.5n + k * 10n
    meas tran dec find v(out) at=$&tdec
    if dec gt vhalf
      let hi = level
      let ones = ones + 1
    else
      let lo = level
    end
    let vthr = (lo + hi) / 2
    let after = vthr

    * after the last firing, the next code and the centre of the next window
    let last = 0
    if k = nsar - 1
      if search < 3
        let last = 1
      end
    end
    if last = 1
      if search = 1
        let vthr_final = vthr
        if vthr > 0
          let ncode = cfinal + 1
        else
          let ncode = cfinal - 1
        end
        if ncode > 63
          let ncode = 62
        end
        if ncode < 0
          let ncode = 1
        end
        let next = ncode
        let tchange = tsar1 + nsar1 * 10n + 6.5n
        let tnext = tsar2 + 8.6n
      else
        let next = ccode
        let tchange = tsar2 + nsar1 * 10n + 6.5n
        let tnext = tsar3 + 8.6n
      end
      let centre = vthr_final - (next - cfinal) * step_guess
      let after = centre
      let tchange2 = tchange + 0.1n
      let o5 = vddd_level * (floor(scode / 32) - 2 * floor(scode / 64))
      let o4 = vddd_level * (floor(scode / 16) - 2 * floor(scode / 32))
      let o3 = vddd_level * (floor(scode / 8) - 2 * floor(scode / 16))
      let o2 = vddd_level * (floor(scode / 4) - 2 * floor(scode / 8))
      let o1 = vddd_level * (floor(scode / 2) - 2 * floor(scode / 4))
      let o0 = vddd_level * (scode - 2 * floor(scode / 2))
      let n5 = vddd_level * (floor(next / 32) - 2 * floor(next / 64))
      let n4 = vddd_level * (floor(next / 16) - 2 * floor(next / 32))
      let n3 = vddd_level * (floor(next / 8) - 2 * floor(next / 16))
      let n2 = vddd_level * (floor(next / 4) - 2 * floor(next / 8))
      let n1 = vddd_level * (floor(next / 2) - 2 * floor(next / 4))
      let n0 = vddd_level * (next - 2 * floor(next / 2))
      alter @vb5[pwl] = [ 0 $&o5 $&tchange $&o5 $&tchange2 $&n5 ]
      alter @vb4[pwl] = [ 0 $&o4 $&tchange $&o4 $&tchange2 $&n4 ]
      alter @vb3[pwl] = [ 0 $&o3 $&tchange $&o3 $&tchange2 $&n3 ]
      alter @vb2[pwl] = [ 0 $&o2 $&tchange $&o2 $&tchange2 $&n2 ]
      alter @vb1[pwl] = [ 0 $&o1 $&tchange $&o1 $&tchange2 $&n1 ]
      alter @vb0[pwl] = [ 0 $&o0 $&tchange $&o0 $&tchange2 $&n0 ]
    else
      let tnext = tdec + 10.1n
    end

    let tmove = tdec + 0.2n
    let tmove2 = tmove + 0.1n
    let vp0 = vcm_level + level / 2
    let vn0 = vcm_level - level / 2
    let vp1 = vcm_level + after / 2
    let vn1 = vcm_level - after / 2
    alter @vinp[pwl] = [ 0 $&vp0 $&tmove $&vp0 $&tmove2 $&vp1 ]
    alter @vinn[pwl] = [ 0 $&vn0 $&tmove $&vn0 $&tmove2 $&vn1 ]
    let level = after
    if search < 3
      stop when time = $&tnext
    else
      if k < nsar - 1
        stop when time = $&tnext
      end
    end
    resume
    let k = k + 1
  end
  if ones = 0
    let saturated = 1
  end
  if ones = nsar
    let saturated = 1
  end
  if search = 2
    let vthr_near = vthr
  end
  if search = 3
    let vthr_far = vthr
  end
  echo "threshold at code $&scode: $&vthr V, $&ones ones of $&nsar"
  let search = search + 1
end

* A higher code lowers the threshold. The residual is taken against the step to the neighbour
* code, so a search that ends on either side of the threshold's true code reads below 1.
let final_code = cfinal
let step = (vthr_final - vthr_far) / (ccode - cfinal)
let step_near = (vthr_final - vthr_near) / (ncode - cfinal)
let step_mv = step * 1000
let residual_mv = abs(vthr_final) * 1000
let raw_offset_mv = (vthr_final + (cfinal - 31.5) * step) * 1000
let half_range_mv = 31.5 * step_mv
let residual_steps = abs(vthr_final / step_near)
let offset_per_half_range = raw_offset_mv / half_range_mv
if saturated > 0
  echo "a threshold search saturated, so the figures below are set to fail"
  let residual_steps = 99
  let offset_per_half_range = 99
end
if step <= 0
  echo "the trim step is not positive, so the figures below are set to fail"
  let residual_steps = 99
  let offset_per_half_range = 99
end
if step_near <= 0
  echo "the step to the neighbour code is not positive, so the figures below are set to fail"
  let residual_steps = 99
  let offset_per_half_range = 99
end
print final_code step_mv residual_mv raw_offset_mv half_range_mv residual_steps offset_per_half_range
.endc
.end
