Motnull stage-1 top-plate parasitic Cp1, hold state, typical
* Cp1 is everything on a top plate besides the 128 units: wire, bootstrapped and calibration
* switches, comp1's input, and the amplify switch of resamp. REF1 = 1.0667 V (Ctot1 + Cp1)/Ctot1.
.include $ROOT/benches/levels.inc
von on 0 {vdd}
voff off 0 0

* top plate P driven for the measurement, N held at VCM
vtp topp 0 dc {vcm} ac 1
vtn topn 0 dc {vcm}
vin in 0 {vcm}

* hold state: sampling, calibration and amplify switches off, bottoms at VCM, comp1 in reset
xbsp in topp off on vdda vssa bootsw
xbsn in topn off on vdda vssa bootsw
xcal topp topn vcm off on vdda vssa calsw
xdac1 topp topn outp outn vrefp1 vrefn1 vcm
+ off on off on off on off on off on off on off on off on off on off on
+ on off on off on off on off on off off on on off vdda vssa cdac1
xcmp1 topp topn vcm vcm off c1 c1b vdda vssa comp1
xamp topp topn outp outn vcm off on on off on off bias_ok vdda vssa resamp

* one unit alone, for Ctot1 = 128 units
vu unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
set num_threads=1
ac lin 1 1meg 1meg
let ctop = abs(i(vtp))/(2*pi*1e6)
let ctot1 = 128*abs(i(vu))/(2*pi*1e6)
let cp1_ff = (ctop - ctot1)*1e15
let ref1_v = 1.0667*ctop/ctot1
print ctot1
echo "cp1_ff = $&cp1_ff"
echo "ref1_v = $&ref1_v"
.endc
.end
