* Supplies, references and VCM shared by every bench
* REF1 = 1.0667 V (Ctot1 + Cp1)/Ctot1, with Cp1 = 87 fF from benches/cp1.sp at tt; REF2 = REF1/4
.param ref1 = 1.0878
.param ref2 = {ref1/4}
.param vcm = 0.9
.param lsb = {1.6/1024}

* Supplies start at supply_start times their value and ramp in supply_ramp; a power-up deck
* lowers the first and lengthens the second with alterparam.
.param supply_start = 1
.param supply_ramp = 1n

* analog supply
vdda vdda 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
vssa vssa 0 0

* references and VCM, 10 ohm and 2 nH each
vrp1 rp1s 0 {vcm + ref1/2}
rrp1 rp1s rp1l 10
lrp1 rp1l vrefp1 2n
vrn1 rn1s 0 {vcm - ref1/2}
rrn1 rn1s rn1l 10
lrn1 rn1l vrefn1 2n
vrp2 rp2s 0 {vcm + ref2/2}
rrp2 rp2s rp2l 10
lrp2 rp2l vrefp2 2n
vrn2 rn2s 0 {vcm - ref2/2}
rrn2 rn2s rn2l 10
lrn2 rn2l vrefn2 2n
vvcm vcms 0 {vcm}
rvcm vcms vcml 10
lvcm vcml vcm 2n
