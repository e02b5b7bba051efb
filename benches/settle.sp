Motnull resamp settling in amplify, residues of +50 mV and -50 mV
* Group 4 of stage 1 leaves a residue of about +-51 mV, the whole +-0.2 V output. Amplify is held
* for 1 us past R19, so the error at R19 is taken against the value 1 us later.
.options reltol=1e-4
.param g1 = 0
.param g2 = 0
.param g3 = 0
.param g4 = 1
.param g5 = 0
.param held = 0

.include $ROOT/benches/levels.inc
.include $ROOT/benches/amplify.inc
vjoinp xoutp aoutp 0
vjoinn xoutn aoutn 0

.control
set num_threads=1
save aoutp aoutn vcm
tran 50p 1.2u
let vd = v(aoutp)-v(aoutn)
let vc = (v(aoutp)+v(aoutn))/2-v(vcm)
meas tran up_end find vd at=200n
meas tran up_final find vd at=1.2u
meas tran up_cm find vc at=200n
* waveform for the datasheet's plot
wrdata settle_up.txt vd
alterparam g4 = -1
reset
tran 50p 1.2u
let vd = v(aoutp)-v(aoutn)
let vc = (v(aoutp)+v(aoutn))/2-v(vcm)
meas tran dn_end find vd at=200n
meas tran dn_final find vd at=1.2u
meas tran dn_cm find vc at=200n
wrdata settle_dn.txt vd
let e_up = abs(tran1.up_end-tran1.up_final)
let e_dn = abs(dn_end-dn_final)
let error_fs2 = (e_up+e_dn+abs(e_up-e_dn))/2/0.4
let c_up = abs(tran1.up_cm)
let c_dn = abs(dn_cm)
let cm_error_mv = 1000*(c_up+c_dn+abs(c_up-c_dn))/2
let out_up_v = tran1.up_final
let out_dn_v = dn_final
echo "error_fs2 = $&error_fs2"
echo "cm_error_mv = $&cm_error_mv"
echo "out_up_v = $&out_up_v"
echo "out_dn_v = $&out_dn_v"
.endc
.end
