* comp2 decision time at 0.5 mV on the stage-2 top plates
.include $ROOT/benches/levels.inc

.param vin = 0.5m
.param vpre = 20m
.param pol = 1

* clock as in the converter: 100 MHz through 50 ohm into the clock buffer, rising edges at 5 ns + n x 10 ns
vclk clks 0 pulse(0 {vdd} {5n - 62.5p} 125p 125p {5n - 125p} 10n)
rclk clks clkin 50
ren1 en1 vssa 1k
ren2 en2 vdda 1k
xclk clkin clkb en1 en2 clk1 clk2 vdda vssa clkbuf
aclk [clkb] [d_clk] bridge_fast

* cdac2 top plates: 0.7 pF a side to bottoms held at VCM through 10 ohm.
* The 100 Meg bias sets the tops exactly vin apart at the operating point and is far too slow to matter in 20 ns.
vtp tps vcm dc {pol*vin/2}
rtp tps inp 100meg
vtn tns vcm dc {-pol*vin/2}
rtn tns inn 100meg
xcp inp bp sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
xcn inn bn sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56

* Bottoms push the opposite decision at the first edge and return to VCM in the reset phase after it,
* so the latch output must switch at the second edge.
vbp bps vcm pwl(0 0 1n 0 1.2n {-pol*vpre/2} 10.5n {-pol*vpre/2} 10.7n 0)
rbp bps bp 10
vbn bns vcm pwl(0 0 1n 0 1.2n {pol*vpre/2} 10.5n {pol*vpre/2} 10.7n 0)
rbn bns bn 10

* out drives only the sequencer's input bridge, out_b is left open as in the converter
xdut inp inn clk2 out out_b vdda vssa comp2
aout [out] [d_out] bridge_slow
.model bridge_fast adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model bridge_slow adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1.5n fall_delay=1.5n)

.control
set num_threads=1
save v(vdda) v(clkb) v(clk2) v(inp) v(inn) v(out)

* out rising
tran 10p 20n
let x = v(vdda)[0] / 2
set vhalf = "$&x"
meas tran lag trig v(clkb) val=$vhalf rise=2 targ v(clk2) val=$vhalf rise=2
meas tran trise trig v(clk2) val=$vhalf rise=2 targ v(out) val=$vhalf cross=1 td=12n
meas tran vpa find v(inp) at=14.9n
meas tran vna find v(inn) at=14.9n
let x = trise
set first = "$&x"
let x = vpa - vna
set vfirst = "$&x"
let x = lag * 1e9
set lagns = "$&x"

* out falling
alterparam pol = -1
reset
tran 10p 20n
meas tran tfall trig v(clk2) val=$vhalf rise=2 targ v(out) val=$vhalf cross=1 td=12n
meas tran vpb find v(inp) at=14.9n
meas tran vnb find v(inn) at=14.9n

let time_ns = $first * 1e9
if tfall > $first
  let time_ns = tfall * 1e9
end
let input_mv = $vfirst * 1000
if vnb - vpb < $vfirst
  let input_mv = (vnb - vpb) * 1000
end
let clock_lag_ns = $lagns
print time_ns input_mv clock_lag_ns
.endc
.end
