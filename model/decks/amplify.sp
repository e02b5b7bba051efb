* Residue amplifier in its amplify fixture: unit capacitors, Cp1 and Cp2, static transfer, settling
* and output noise. Every figure comes from this one netlist, so all of them see the same mismatch draw.
.options reltol=1e-4
.param g1 = 0
.param g2 = 0
.param g3 = 0
.param g4 = 0
.param g5 = 0
.param held = 0
.csparam vdd_level = {vdd}
.include $ROOT/benches/amplify.inc
vjoinp xoutp aoutp 0
vjoinn xoutn aoutn 0

* top-plate drives for Cp1 and Cp2, open until the ac analysis
vcp1p cp1p 0 dc {vcm} ac 0
vcp1n cp1n 0 dc {vcm} ac 0
vcp2p cp2p 0 dc {vcm} ac 0
vcp2n cp2n 0 dc {vcm} ac 0
rcp1p cp1p topp 1e15 noisy=0
rcp1n cp1n topn 1e15 noisy=0
rcp2p cp2p t2p 1e15 noisy=0
rcp2n cp2n t2n 1e15 noisy=0

* Noiseless DC paths for the noise operating point, open until then: each top plate to its Cf
* bottom, and the CMFB sense node to its replica level.
rdcp topp xdac1.fp 1e15 noisy=0
rdcn topn xdac1.fn 1e15 noisy=0
rdcm xamp.cmref xamp.cmc 1e15 noisy=0

.control
set num_threads=1
save aoutp aoutn topp topn vcm xdac1.bp4 xdac1.bn4 xdac1.bp5 xdac1.bn5 xdac1.fp xdac1.fn

* Five runs, each from its own sampling: group 4 up (+0.2 V out), group 5 up (+0.1 V), zero, group 5
* down and group 4 down. Amplify ends at R19 (200 ns); the static level is read 59 ns later. Steps of
* the bottoms within one amplify phase moved the zero level by 0.14 mV, so every level starts afresh.
foreach run 1 2 3 4 5
  let g4v = ($run eq 1) - ($run eq 5)
  let g5v = ($run eq 2) - ($run eq 4)
  alterparam g4 = $&g4v
  alterparam g5 = $&g5v
  reset
  tran 1n 260n 0 2n
  let vd = v(aoutp) - v(aoutn)
  let vt = v(topp) - v(topn)
  let op = v(aoutp)
  let on = v(aoutn)
  let cm = v(vcm)
  let bp4 = v(xdac1.bp4)
  let bn4 = v(xdac1.bn4)
  let bp5 = v(xdac1.bp5)
  let bn5 = v(xdac1.bn5)
  let fp = v(xdac1.fp)
  let fn = v(xdac1.fn)
  meas tran x find vd at=200n > /dev/null
  set name = s{$run}_end
  let $name = x
  print $name
  foreach node vd vt op on cm bp4 bn4 bp5 bn5 fp fn
    meas tran x find $node at=259n > /dev/null
    set name = s{$run}_$node
    let $name = x
    print $name
  end
  destroy all
end
alterparam g4 = 0
alterparam g5 = 0
reset

* unit capacitors, in fF
let k = 0
while k < 128
  set index = "$&k"
  let c = @c.xdac1.xcp{$index}.c1[capacitance] * 1e15
  echo "c1p_$&k = $&c"
  let c = @c.xdac1.xcn{$index}.c1[capacitance] * 1e15
  echo "c1n_$&k = $&c"
  let c = @c.xdac2.xcp{$index}.c1[capacitance] * 1e15
  echo "c2p_$&k = $&c"
  let c = @c.xdac2.xcn{$index}.c1[capacitance] * 1e15
  echo "c2n_$&k = $&c"
  let k = k + 1
end

* Cp1 and Cp2 at 1 MHz in the hold state: amplify and stage-2 top switches off, every bottom at VCM
alter @vamp[dc] = 0
alter @vs2t[dc] = 0
alter rcp1p = 1m
alter rcp1n = 1m
alter rcp2p = 1m
alter rcp2n = 1m
alter @vcp1p[acmag] = 1
alter @vcp2p[acmag] = 1
ac lin 1 1meg 1meg
let ctop1p_ff = abs(imag(i(vcp1p))) / (2 * pi * 1e6) * 1e15
let ctop2p_ff = abs(imag(i(vcp2p))) / (2 * pi * 1e6) * 1e15
print ctop1p_ff ctop2p_ff
alter @vcp1p[acmag] = 0
alter @vcp2p[acmag] = 0
alter @vcp1n[acmag] = 1
alter @vcp2n[acmag] = 1
ac lin 1 1meg 1meg
let ctop1n_ff = abs(imag(i(vcp1n))) / (2 * pi * 1e6) * 1e15
let ctop2n_ff = abs(imag(i(vcp2n))) / (2 * pi * 1e6) * 1e15
print ctop1n_ff ctop2n_ff
destroy all

* output noise in amplify at zero residue, top plates and CMFB held by the noiseless paths
alterparam held = 1
reset
alter rdcp = 1g
alter rdcn = 1g
alter rdcm = 1g
op
let out_cm_mv = ((v(aoutp) + v(aoutn)) / 2 - v(vcm)) * 1000
let out_diff_mv = (v(aoutp) - v(aoutn)) * 1000
print out_cm_mv out_diff_mv
delete all
noise v(aoutp, aoutn) vcp1p dec 10 1e3 1e10
setplot noise2
let amp_noise_v2 = onoise_total^2
print amp_noise_v2
.endc
.end
