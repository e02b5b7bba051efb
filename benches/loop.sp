Motnull resamp amplify-phase loop gain, differential and common mode
* The loop is broken at the OTA outputs, between resamp and the two arrays, by Middlebrook's
* voltage and current injection. The common-mode loop closes inside resamp, so its gain comes
* from the output common-mode impedance with the CMFB working and with its sense node held.

* supplies and references, 10 ohm and 2 nH each
vdda vdda 0 {vdd}
vssa vssa 0 0
vvcm vcms 0 0.9
rvcm vcms vcml 10
lvcm vcml vcm 2n
vrp1 rp1s 0 1.4465
rrp1 rp1s rp1l 10
lrp1 rp1l vrefp1 2n
vrn1 rn1s 0 0.3535
rrn1 rn1s rn1l 10
lrn1 rn1l vrefn1 2n
vrp2 rp2s 0 1.0366
rrp2 rp2s rp2l 10
lrp2 rp2l vrefp2 2n
vrn2 rn2s 0 0.7634
rrn2 rn2s rn2l 10
lrn2 rn2l vrefn2 2n
xdcm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrp1 vrefp1 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrn1 vrefn1 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrp2 vrefp2 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrn2 vrefn2 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* amplify state held by DC levels
vhi hi 0 {vdd}
vlo lo 0 0

* stage-1 code 10000 (group 1 on dn, groups 2 to 5 on up), Cf on the outputs
xamp topp topn op on vcm hi lo lo hi lo hi bias_ok vdda vssa resamp
xdac1 topp topn lpx lnx vrefp1 vrefn1 vcm
+ lo hi hi lo hi lo hi lo hi lo hi lo lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi hi lo lo hi vdda vssa cdac1
xdac2 t2p t2n lnx lpx vrefp2 vrefn2 vcm hi lo hi lo
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi vdda vssa cdac2

* loop break
vinjp lp op dc 0 ac 0
vinjn ln on dc 0 ac 0
iinjp 0 lp dc 0 ac 0
iinjn 0 ln dc 0 ac 0
vmp lp lpx dc 0
vmn ln lnx dc 0

* DC paths only, far below the crossovers
* The top plates follow the outputs, and the CMFB sense node gets the charge it had at R10.
rdcp topp lnx 1e10
rdcn topn lpx 1e10
rdccm xamp.cmc cmfix 1e9
bdccm cmfix 0 v=v(xamp.cmref)+0.7*((v(op)+v(on))/2-v(vcm))
chold xamp.cmc 0 1e-18

.control
set num_threads=1
save op on lp ln topp topn vinjp#branch vinjn#branch vmp#branch vmn#branch
op

* differential, voltage then current injection
alter @vinjp[acmag]=0.5
alter @vinjn[acmag]=-0.5
ac dec 20 1e3 2e9
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=-0.5
ac dec 20 1e3 2e9

* common mode, CMFB working and then its sense node held
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=0.5
ac dec 20 1e3 2e9
alter @chold[capacitance]=1
ac dec 20 1e3 2e9

let tv = -(ac1.v(op)-ac1.v(on))/(ac1.v(lp)-ac1.v(ln))
let ti = (ac2.i(vinjp)-ac2.i(vinjn))/(ac2.i(vmp)-ac2.i(vmn))
let tdm = (tv*ti-1)/(tv+ti+2)
let tcm = (ac4.v(op)+ac4.v(on))/(ac3.v(op)+ac3.v(on))-1
let gain = (ac1.v(op)-ac1.v(on))/(ac1.v(topp)-ac1.v(topn))
let tdm_db = db(tdm)
let tcm_db = db(tcm)
let gain_db = db(gain)
let tdm_deg = 180+cph(tdm)*180/pi
let tcm_deg = 180+cph(tcm)*180/pi
meas ac f_dm when tdm_db=0 fall=1
meas ac pm find tdm_deg at=f_dm
meas ac f_cm when tcm_db=0 fall=1
meas ac cm_pm find tcm_deg at=f_cm
meas ac a0 find gain_db at=1e3
meas ac t0 find tdm_db at=1e3
let ugf = f_dm/1e6
let cm_ugf = f_cm/1e6
let gbw = ugf*10^((a0-t0)/20)
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cm_pm"
echo "dc_gain_db = $&a0"
echo "loop_gain_db = $&t0"
echo "ugf_mhz = $&ugf"
echo "cm_ugf_mhz = $&cm_ugf"
echo "gbw_mhz = $&gbw"
.endc
.end
