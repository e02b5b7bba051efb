Motnull resamp DC gain over the +-0.2 V output swing, in the amplify loop with its real loads
* Group 4 of stage 1 leaves a residue of about +51 mV, 0 or -51 mV (param g4 = 1, 0, -1), which the
* loop amplifies to about +0.2 V, 0 or -0.2 V. The gain is the change of the output over the change
* of the OTA's own input (the nets inp and inn behind the amplify switches) between the middle run
* and each end, taken 1 us into amplify when the loop has settled to its DC state. The smaller of
* the two halves is the figure. The input moves by only about 0.1 mV, so the tolerances are
* tightened. At ss_cold the extracted gain moved by 0.006 dB between the default and these.
.options reltol=1e-5 vntol=1e-8
.param g4 = 1

.include $ROOT/benches/levels.inc

* on-chip decoupling, as in the converter
xdcm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrp1 vrefp1 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrn1 vrefn1 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrp2 vrefp2 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrn2 vrefn2 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vhi hi 0 {vdd}
vlo lo 0 0

* Sequencer outputs, 100 ps edges, R0 at 10 ns. The amplify and input reset switches hold the top
* plates at VCM until R4, group 4 moves at F8 and amplify starts at R10.
vamp eamp 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 110n 0 110.1n {vdd})
vrstin erstin 0 pwl(0 {vdd} 105n {vdd} 105.1n 0)
vrst erst 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
vs1m4 es1m4 0 pwl(0 {vdd} 95n {vdd} 95.1n {vdd*(1-abs(g4))})
vs1u4 es1u4 0 pwl(0 0 95n 0 95.1n {vdd*max(g4,0)})
vs1d4 es1d4 0 pwl(0 0 95n 0 95.1n {vdd*max(-g4,0)})
vcfa ecfa 0 pwl(0 0 110n 0 110.1n {vdd})
vcfv ecfv 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)

* switch drivers, sized as in the converter
xdamp eamp amp amp_b vdda vssa drv wn=2
xdrstin erstin rstin rstin_b vdda vssa drv wn=2
xdrst erst rst rst_b vdda vssa drv wn=2
xds1m4 es1m4 s1m4 s1m4_b vdda vssa drv wn=1
xds1u4 es1u4 s1u4 s1u4_b vdda vssa drv wn=1
xds1d4 es1d4 s1d4 s1d4_b vdda vssa drv wn=1
xdcfa ecfa cfa cfa_b vdda vssa drv wn=2
xdcfv ecfv cfv cfv_b vdda vssa drv wn=1

* Residue amplifier and its two arrays. Groups 1, 2, 3 and 5 of stage 1 stay at mid. Stage 2 stays
* in its amplify state throughout, top plates at VCM and bottom plates on the outputs, which during
* reset the output switches hold at VCM too.
xamp topp topn outp outn vcm amp amp_b rstin rstin_b rst rst_b bias_ok vdda vssa resamp
xdac1 topp topn outp outn vrefp1 vrefn1 vcm
+ lo hi lo hi lo hi s1u4 s1u4_b lo hi
+ lo hi lo hi lo hi s1d4 s1d4_b lo hi
+ hi lo hi lo hi lo s1m4 s1m4_b hi lo cfa cfa_b cfv cfv_b vdda vssa cdac1
xdac2 t2p t2n outn outp vrefp2 vrefn2 vcm hi lo hi lo
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi vdda vssa cdac2

.control
set num_threads=1
save outp outn xamp.inp xamp.inn

tran 0.2n 1.11u
let vo = v(outp)-v(outn)
let vi = v(xamp.inp)-v(xamp.inn)
meas tran up_out find vo at=1.11u
meas tran up_in find vi at=1.11u
alterparam g4 = 0
reset
tran 0.2n 1.11u
let vo = v(outp)-v(outn)
let vi = v(xamp.inp)-v(xamp.inn)
let vc = (v(outp)+v(outn))/2
meas tran mid_out find vo at=1.11u
meas tran mid_in find vi at=1.11u
meas tran mid_cm find vc at=1.11u
alterparam g4 = -1
reset
tran 0.2n 1.11u
let vo = v(outp)-v(outn)
let vi = v(xamp.inp)-v(xamp.inn)
meas tran dn_out find vo at=1.11u
meas tran dn_in find vi at=1.11u

let gain_up = (tran1.up_out-tran2.mid_out)/(tran1.up_in-tran2.mid_in)
let gain_dn = (tran2.mid_out-dn_out)/(tran2.mid_in-dn_in)
let gain_swing = (tran1.up_out-dn_out)/(tran1.up_in-dn_in)
let dc_gain_db = db(min(gain_up, gain_dn))
let swing_gain_db = db(gain_swing)
let out_up_v = tran1.up_out
let out_dn_v = dn_out
let out_cm_mv = 1000*(tran2.mid_cm-0.9)
echo "dc_gain_db = $&dc_gain_db"
echo "swing_gain_db = $&swing_gain_db"
echo "out_up_v = $&out_up_v"
echo "out_dn_v = $&out_dn_v"
echo "out_cm_mv = $&out_cm_mv"
.endc
.end
