Motnull sine: calibration, then 128 conversions of a coherent sine near 2.4 MHz at -1 dBFS
.include $ROOT/circuits/motnull_adc.spice
.include $ROOT/benches/converter.inc
.model motnull_seq d_cosim simulation="$ROOT/build/cosim/motnull_cosim.so" delay={seq_delay}

* 61 cycles in 128 conversions at 5 MS/s: 2.3828 MHz, coherent and prime to the record
.param trst = 2n
.param tfirst = 2205n
.param tframe = 200n
.param samples = 128
.param cycles = 61
.param fin = {cycles/(samples*tframe)}
.param peak = {0.8*10**(-1/20)}
.csparam tfirst = {tfirst}
.csparam tframe = {tframe}
.csparam samples = {samples}
.csparam fin = {fin}
.csparam cycles = {cycles}

* differential sine on VCM, each side half the peak, through the converter's 50 ohm
vinp inps 0 sin({vcm} {peak/2} {fin})
vinn inns 0 sin({vcm} {-peak/2} {fin})

.control
set num_threads=1
save v(code) v(dvalid)
let tstop = tfirst + (samples + 2)*tframe
tran 1n $&tstop 0 5n
* DOUT of frame k is registered at R6 of frame k+1; read it at R8
echo "record $&samples samples $&cycles cycles"
let k = 0
while k < samples
  let tread = tfirst + (k + 1)*tframe + 80n
  meas tran got find v(code) at=$&tread
  echo "sample $&k code $&got"
  let k = k + 1
end
.endc
.end
