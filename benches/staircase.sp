Motnull staircase: calibration, then eight DC levels at the centres of codes 64 to 960
.include $ROOT/circuits/motnull_adc.spice
.include $ROOT/benches/converter.inc
.model motnull_seq d_cosim simulation="$ROOT/build/cosim/motnull_cosim.so" delay={seq_delay}

* timing: RST_N rises at trst, the first normal frame starts at tfirst (R0 of that frame)
.param trst = 2n
.param tfirst = 2205n
.param tframe = 200n
.csparam tfirst = {tfirst}
.csparam tframe = {tframe}
.csparam vdd_v = {vdd}

* eight levels, each changed at R10 of the frame before it is sampled
vinp inps 0 pwl(0 {vcm}
+ {tfirst-100n} {vcm} {tfirst-99.9n} {vcm + (64-511.5)*lsb/2}
+ {tfirst+100n} {vcm + (64-511.5)*lsb/2} {tfirst+100.1n} {vcm + (192-511.5)*lsb/2}
+ {tfirst+300n} {vcm + (192-511.5)*lsb/2} {tfirst+300.1n} {vcm + (320-511.5)*lsb/2}
+ {tfirst+500n} {vcm + (320-511.5)*lsb/2} {tfirst+500.1n} {vcm + (448-511.5)*lsb/2}
+ {tfirst+700n} {vcm + (448-511.5)*lsb/2} {tfirst+700.1n} {vcm + (576-511.5)*lsb/2}
+ {tfirst+900n} {vcm + (576-511.5)*lsb/2} {tfirst+900.1n} {vcm + (704-511.5)*lsb/2}
+ {tfirst+1100n} {vcm + (704-511.5)*lsb/2} {tfirst+1100.1n} {vcm + (832-511.5)*lsb/2}
+ {tfirst+1300n} {vcm + (832-511.5)*lsb/2} {tfirst+1300.1n} {vcm + (960-511.5)*lsb/2})
vinn inns 0 pwl(0 {vcm}
+ {tfirst-100n} {vcm} {tfirst-99.9n} {vcm - (64-511.5)*lsb/2}
+ {tfirst+100n} {vcm - (64-511.5)*lsb/2} {tfirst+100.1n} {vcm - (192-511.5)*lsb/2}
+ {tfirst+300n} {vcm - (192-511.5)*lsb/2} {tfirst+300.1n} {vcm - (320-511.5)*lsb/2}
+ {tfirst+500n} {vcm - (320-511.5)*lsb/2} {tfirst+500.1n} {vcm - (448-511.5)*lsb/2}
+ {tfirst+700n} {vcm - (448-511.5)*lsb/2} {tfirst+700.1n} {vcm - (576-511.5)*lsb/2}
+ {tfirst+900n} {vcm - (576-511.5)*lsb/2} {tfirst+900.1n} {vcm - (704-511.5)*lsb/2}
+ {tfirst+1100n} {vcm - (704-511.5)*lsb/2} {tfirst+1100.1n} {vcm - (832-511.5)*lsb/2}
+ {tfirst+1300n} {vcm - (832-511.5)*lsb/2} {tfirst+1300.1n} {vcm - (960-511.5)*lsb/2})

.control
set num_threads=1
save v(code) i(vdda) v(dvalid)
tran 1n 3.9u 0 5n
* DOUT of frame k is registered at R6 of frame k+1; read it at R8.
* benches/measure.py turns these lines into error_lsb and vdda_mw.
let level = 0
foreach expected 64 192 320 448 576 704 832 960
  let tread = tfirst + (level + 1)*tframe + 80n
  meas tran got find v(code) at=$&tread
  echo "level $expected code $&got"
  let level = level + 1
end
* VDDA current over four frames of conversions
let tpa = tfirst + 2*tframe
let tpb = tfirst + 6*tframe
meas tran iavg avg i(vdda) from=$&tpa to=$&tpb
echo "supply $&iavg $&vdd_v"
.endc
.end
