Motnull offset: calibration, then a shorted input converted four times
.include $ROOT/circuits/motnull_adc.spice
.include $ROOT/benches/converter.inc
.model motnull_seq d_cosim simulation="$ROOT/build/cosim/motnull_cosim.so" delay={seq_delay}

.param trst = 2n
.param tfirst = 2205n
.param tframe = 200n
.csparam tfirst = {tfirst}
.csparam tframe = {tframe}
.csparam trst = {trst}

* both inputs at VCM through their 50 ohm
vinp inps 0 {vcm}
vinn inns 0 {vcm}

* stored OFFSET, the signed low six bits of STATUS
boff offset 0 v = (v(st5) > {vddd/2})*(-32) + (v(st4) > {vddd/2})*16 + (v(st3) > {vddd/2})*8
+ + (v(st2) > {vddd/2})*4 + (v(st1) > {vddd/2})*2 + (v(st0) > {vddd/2})

* stored comp1 trim code, the high six bits of STATUS
btrim trimcode 0 v = (v(st11) > {vddd/2})*32 + (v(st10) > {vddd/2})*16 + (v(st9) > {vddd/2})*8
+ + (v(st8) > {vddd/2})*4 + (v(st7) > {vddd/2})*2 + (v(st6) > {vddd/2})

.control
set num_threads=1
save v(code) v(offset) v(trimcode) v(vcm) v(xadc.bias_ok) v(xadc.aoutp) v(xadc.aoutn) v(xadc.trimp) v(xadc.trimn)
tran 1n 3.1u 0 5n
* RST_N must rise after BIAS_OK
meas tran bias_ok_v find v(xadc.bias_ok) at=$&trst
* benches/measure.py takes the offset as the mean code less 511.5, because a shorted input lies
* on the edge between codes 511 and 512
let k = 1
repeat 4
  let tread = tfirst + k*tframe + 80n
  meas tran got find v(code) at=$&tread
  meas tran off find v(offset) at=$&tread
  echo "conversion $&k code $&got offset $&off"
  let k = k + 1
end
* analog nodes, so that mismatch samples differ in print
let tres = tfirst - 15n
let vresd = v(xadc.aoutp) - v(xadc.aoutn)
let vtrimd = v(xadc.trimp) - v(xadc.trimn)
let vresc = (v(xadc.aoutp) + v(xadc.aoutn))/2 - v(vcm)
meas tran vres find vresd at=$&tres
meas tran vtrim find vtrimd at=$&tres
meas tran vcmo find vresc at=$&tres
meas tran trim_code find v(trimcode) at=$&tres
let residue_mv = vres*1e3
let trim_mv = vtrim*1e3
echo "residue_mv = $&residue_mv"
echo "trim_mv = $&trim_mv"
let out_cm_mv = vcmo*1e3
echo "out_cm_mv = $&out_cm_mv"
echo "trim_code = $&trim_code"
.endc
.end
