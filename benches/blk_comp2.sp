* blk_comp2: comp2 offset, delay, kickback, energy and noise estimate

.param vofs=0 vspan=0.02 vstep=0 tramp=800n

* supplies, the comparator on its own source for its energy
vdd vdda 0 {vdd}
vddc vddc 0 {vdd}
vss vssa 0 0
vcmsrc vcm0 0 0.9
rvcm vcm0 vcm 10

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

* stage-2 top plates: 0.7 pF a side, floating but for a 100 Meg bias to VCM
xctp inp bpp sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
xctn inn bnn sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
rbip inp vcm 100meg
rbin inn vcm 100meg
cpp inp vssa 20f
cpn inn vssa 20f

* device under test, out into the sequencer's input bridge and out_b open, as in the converter
xdut inp inn clk out out_b vddc vssa comp2
aout [out] [d_out] bridge_slow
.model bridge_slow adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1.5n fall_delay=1.5n)

* noise copy, frozen early in evaluation: clock high, integrating nodes held near VDDA by noiseless loads
vnzp nzp vcm dc 0 ac 1
vnzd nzd 0 {vdd}
xnz nzp vcm nzd nzo nzob nzd vssa comp2
rnzp nzd xnz.dp 1k noisy=0
rnzn nzd xnz.dn 1k noisy=0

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

* offset, coarse then fine ramp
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
set offv = "$&x"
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

let offset_mv = $offv * 1000
print offset_mv

* delay for 0.5 mV either side of the offset
let x = $offv - 0.5m
set vcentre = "$&x"
alterparam vofs = $vcentre
alterparam vspan = 0
alterparam vstep = 0.5m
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
