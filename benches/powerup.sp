Motnull power-up: supply ramp, bias start, RST_N released before BIAS_OK, calibration, conversions
.include $ROOT/circuits/motnull_adc.spice
.include $ROOT/benches/converter.inc
.model motnull_seq d_cosim simulation="$ROOT/build/cosim/motnull_cosim.so" delay={seq_delay}

* RST_N rises 50 ns after the 1 us ramps end, well before the bias can report
.param trst = 1050n
.param level = 320
.csparam trst = {trst}
.csparam vhalf = {vddd/2}

* a DC input at the centre of code 320
vinp inps 0 {vcm + (level-511.5)*lsb/2}
vinn inns 0 {vcm - (level-511.5)*lsb/2}

* stored codes from STATUS
boff offset 0 v = (v(st5) > {vddd/2})*(-32) + (v(st4) > {vddd/2})*16 + (v(st3) > {vddd/2})*8
+ + (v(st2) > {vddd/2})*4 + (v(st1) > {vddd/2})*2 + (v(st0) > {vddd/2})
btrim trimcode 0 v = (v(st11) > {vddd/2})*32 + (v(st10) > {vddd/2})*16 + (v(st9) > {vddd/2})*8
+ + (v(st8) > {vddd/2})*4 + (v(st7) > {vddd/2})*2 + (v(st6) > {vddd/2})

.control
set num_threads=1
alterparam supply_start = 0
alterparam supply_ramp = 1u
reset
save v(code) v(dvalid) v(offset) v(trimcode) v(xadc.bias_ok) v(vdda)
tran 1n 4.8u 0 5n
meas tran bias_ok_at_release_v find v(xadc.bias_ok) at=$&trst
meas tran t_bias when v(xadc.bias_ok)=$&vhalf rise=1
meas tran t_dvalid when v(dvalid)=$&vhalf rise=1
let bias_ok_us = t_bias*1e6
let first_dvalid_us = t_dvalid*1e6
echo "bias_ok_at_release_v = $&bias_ok_at_release_v"
echo "bias_ok_us = $&bias_ok_us"
echo "first_dvalid_us = $&first_dvalid_us"
* DOUT is read 20 ns after each of the first four DVALIDs
let k = 1
repeat 4
  meas tran tdv when v(dvalid)=$&vhalf rise=$&k
  let tread = tdv + 20n
  meas tran got find v(code) at=$&tread
  meas tran off find v(offset) at=$&tread
  meas tran trim find v(trimcode) at=$&tread
  echo "conversion $&k code $&got offset $&off trim $&trim"
  let k = k + 1
end
.endc
.end
