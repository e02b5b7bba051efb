* blk_comp1: comp1 offset, trim range, delay, kickback, energy and noise estimate

.param code=32 vofs=0 vspan=0.02 vstep=0 tramp=800n

* supplies and references, the comparator on its own source for its energy
.include $ROOT/benches/levels.inc
vddc vddc 0 {vdd}

* clock through a two-inverter buffer, 100 MHz
vck ck0 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xi1n ck1 ck0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p ck1 ck0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n clk ck1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2p clk ck1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential input on the bottom plates, starting from zero because the top plates take VCM at the
* operating point: a ramp, plus a 0 / 2 vstep square wave that flips in the reset phase
vramp rp vcm pwl(0 0 10n {vofs-vspan/2} 20n {vofs-vspan/2} {20n+tramp} {vofs+vspan/2})
vsq rq rp pulse(0 {2*vstep} 27n 100p 100p 9.9n 20n)
bbp bp 0 v=v(vcm)+(v(rq)-v(vcm))/2
bbn bn 0 v=v(vcm)-(v(rq)-v(vcm))/2
rbp bp bpp 10
rbn bn bnn 10

* stage-1 top plates: 4.4 pF a side, floating but for a 10 Meg bias to VCM
xctp inp bpp sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8
xctn inn bnn sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8
rbip inp vcm 10meg
rbin inn vcm 10meg
cpp inp vssa 60f
cpn inn vssa 60f

* trim DAC at the code under test, bits through 1 k
bb5 d5 0 v={vdd*(floor(code/32+1e-6)-2*floor(code/64+1e-6))}
bb4 d4 0 v={vdd*(floor(code/16+1e-6)-2*floor(code/32+1e-6))}
bb3 d3 0 v={vdd*(floor(code/8+1e-6)-2*floor(code/16+1e-6))}
bb2 d2 0 v={vdd*(floor(code/4+1e-6)-2*floor(code/8+1e-6))}
bb1 d1 0 v={vdd*(floor(code/2+1e-6)-2*floor(code/4+1e-6))}
bb0 d0 0 v={vdd*(floor(code+1e-6)-2*floor(code/2+1e-6))}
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
xdac b5 b5_b b4 b4_b b3 b3_b b2 b2_b b1 b1_b b0 b0_b trimp trimn vrefp1 vssa trimdac

* device under test, outputs into the sequencer's input stage
xdut inp inn trimp trimn clk out out_b vddc vssa comp1
xlon outl out vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlop outl out vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn outlb out_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlbp outlb out_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwo out vssa 10f
cwob out_b vssa 10f

* noise copy, frozen early in evaluation: clock high, integrating nodes held near VDDA by noiseless loads
vnzp nzp vcm dc 0 ac 1
vnzd nzd 0 {vdd}
xnz nzp vcm trimp trimn nzd nzo nzob nzd vssa comp1
rnzp nzd xnz.dp 1.5k noisy=0
rnzn nzd xnz.dn 1.5k noisy=0

.control
set num_threads=1
op
let x = v(vdda)
set vsup = "$&x"
let x = v(vdda) / 2
set vhalf = "$&x"
let x = v(vdda) - 0.5
set vlow = "$&x"
destroy all

* offset at trim code 31, coarse then fine ramp
alterparam code = 31
alterparam vofs = 0
alterparam vspan = 0.2
alterparam vstep = 0
reset
tran 50p 830n
meas tran tflip when v(out)=$vhalf rise=1 td=30n
let tedge = floor((tflip - 2n) / 10n) * 10n + 1.95n
meas tran vpa find v(inp) at=$&tedge
meas tran vna find v(inn) at=$&tedge
let x = vpa - vna
set coarse = "$&x"
destroy all
alterparam code = 31
alterparam vofs = $coarse
alterparam vspan = 0.006
alterparam vstep = 0
reset
tran 50p 830n
meas tran tflip when v(out)=$vhalf rise=1 td=30n
let tedge = floor((tflip - 2n) / 10n) * 10n + 1.95n
meas tran vpa find v(inp) at=$&tedge
meas tran vna find v(inn) at=$&tedge
let x = vpa - vna
set off31 = "$&x"
destroy all

* offset at trim code 32, coarse then fine ramp
alterparam code = 32
alterparam vofs = 0
alterparam vspan = 0.2
alterparam vstep = 0
reset
tran 50p 830n
meas tran tflip when v(out)=$vhalf rise=1 td=30n
let tedge = floor((tflip - 2n) / 10n) * 10n + 1.95n
meas tran vpa find v(inp) at=$&tedge
meas tran vna find v(inn) at=$&tedge
let x = vpa - vna
set coarse = "$&x"
destroy all
alterparam code = 32
alterparam vofs = $coarse
alterparam vspan = 0.006
alterparam vstep = 0
reset
tran 50p 830n
meas tran tflip when v(out)=$vhalf rise=1 td=30n
let tedge = floor((tflip - 2n) / 10n) * 10n + 1.95n
meas tran vpa find v(inp) at=$&tedge
meas tran vna find v(inn) at=$&tedge
let x = vpa - vna
set off32 = "$&x"
meas tran ka find v(inp) at=101.95n
meas tran kb find v(inp) at=106.8n
meas tran kc find v(inp) at=111.8n
meas tran kna find v(inn) at=101.95n
meas tran knb find v(inn) at=106.8n
meas tran knc find v(inn) at=111.8n
meas tran qd integ i(vddc) from=201.95n to=401.95n
let kick_mv = abs(kb - knb - ka + kna - 3.64e-5) * 1000
let kick_hold_mv = abs(kc - knc - ka + kna - 7.39e-5) * 1000
let energy_fj = -qd * $vsup / 20 * 1e15
print kick_mv kick_hold_mv energy_fj
destroy all

* offset at trim code 0
alterparam code = 0
alterparam vofs = 0.05
alterparam vspan = 0.25
alterparam vstep = 0
reset
tran 50p 830n
meas tran tflip when v(out)=$vhalf rise=1 td=30n
let tedge = floor((tflip - 2n) / 10n) * 10n + 1.95n
meas tran vpa find v(inp) at=$&tedge
meas tran vna find v(inn) at=$&tedge
let x = vpa - vna
set off0 = "$&x"
destroy all

* offset at trim code 63
alterparam code = 63
alterparam vofs = -0.05
alterparam vspan = 0.25
alterparam vstep = 0
reset
tran 50p 830n
meas tran tflip when v(out)=$vhalf rise=1 td=30n
let tedge = floor((tflip - 2n) / 10n) * 10n + 1.95n
meas tran vpa find v(inp) at=$&tedge
meas tran vna find v(inn) at=$&tedge
let x = vpa - vna
set off63 = "$&x"
destroy all

let offset_mv = ($off31 + $off32) / 2 * 1000
let trim_range_mv = ($off0 - $off63) / 2 * 1000
let trim_step_mv = ($off0 - $off63) / 63 * 1000
print offset_mv trim_range_mv trim_step_mv

* delay for 1 mV either side of the code-32 offset
let x = $off32 - 1m
set vcentre = "$&x"
alterparam code = 32
alterparam vofs = $vcentre
alterparam vspan = 0
alterparam vstep = 1m
reset
tran 20p 140n
meas tran d1 trig v(clk) val=$vhalf rise=1 td=100n targ v(out) val=$vhalf cross=1 td=100n
meas tran d2 trig v(clk) val=$vhalf rise=1 td=110n targ v(out) val=$vhalf cross=1 td=110n
meas tran d3 trig v(clk) val=$vhalf rise=1 td=120n targ v(out) val=$vhalf cross=1 td=120n
let delay_ns = d1 * 1e9
if d2 > d1
  let delay_ns = d2 * 1e9
end
if d3 * 1e9 > delay_ns
  let delay_ns = d3 * 1e9
end
meas tran tia trig v(clk) val=$vhalf rise=1 td=110n targ v(xdut.dp) val=$vlow fall=1 td=110n
meas tran tib trig v(clk) val=$vhalf rise=1 td=110n targ v(xdut.dn) val=$vlow fall=1 td=110n
let tint_ps = (tia + tib) / 2 * 1e12
print delay_ns tint_ps
let x = 1 / (tia + tib)
set fmax = "$&x"

* noise estimate: input-referred noise while integrating, 1 kHz to 1/(2 Tint)
noise v(xnz.dp, xnz.dn) vnzp dec 20 1e3 $fmax
setplot noise2
let noise_mv = inoise_total * 1000
print noise_mv
.endc
.end
