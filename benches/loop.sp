Motnull resamp amplify-phase loop gain, differential and common mode
* The loop is broken at the OTA outputs, between resamp and the two arrays, by Middlebrook's
* voltage and current injection. The common-mode loop closes inside resamp, so its gain comes
* from the output common-mode impedance with the CMFB working and with its sense node held.
* The operating point is the circuit's own state at R19: a transient of the same deck gives the
* levels of the floating nodes (top plates, CMFB sense node), which are then held through 1 Gohm
* from fixed sources, trimmed until the held point gives the transient's outputs.
* stage-1 code 10000, whose bottoms sit on the reference switches: with every group at mid the
* mid switches put a zero near 37 MHz into the feedback factor, whose phase lead flatters the margin
.param g1 = -1
.param g2 = 1
.param g3 = 1
.param g4 = 1
.param g5 = 1
.param held = 1

.include $ROOT/benches/levels.inc
.include $ROOT/benches/amplify.inc

* loop break
vinjp lp aoutp dc 0 ac 0
vinjn ln aoutn dc 0 ac 0
iinjp 0 lp dc 0 ac 0
iinjn 0 ln dc 0 ac 0
vmp lp xoutp dc 0
vmn ln xoutn dc 0

* holds of the floating nodes, poles below 200 Hz
vhtp htp 0 {vcm}
vhtn htn 0 {vcm}
vhcm hcm 0 {vcm}
rhtp htp topp 1e9
rhtn htn topn 1e9
rhcm hcm xamp.cmc 1e9

.control
set num_threads=1
save aoutp aoutn vcm topp topn xamp.cmc lp ln vinjp#branch vinjn#branch vmp#branch vmn#branch

* state at the end of amplify
tran 50p 200n
meas tran tp find v(topp) at=200n
meas tran tn find v(topn) at=200n
meas tran cm find v(xamp.cmc) at=200n
meas tran op_t find v(aoutp) at=200n
meas tran on_t find v(aoutn) at=200n
meas tran vcm_t find v(vcm) at=200n
set hp = "$&tp"
set hn = "$&tn"
set hc = "$&cm"
let dd_t = op_t - on_t
let dc_t = (op_t + on_t)/2
set ddt = "$&dd_t"
set dct = "$&dc_t"
set vcmt = "$&vcm_t"

* The held levels are trimmed until the operating point gives the transient's outputs. Values
* cross plots as strings, because every op opens a plot of its own. The output common mode is a
* steep, falling function of the sense node, so that node is bisected over +-30 mV; the
* differential output follows the top plates almost linearly, so they take Newton steps.
let chi_v = cm + 0.03
let clo_v = cm - 0.03
set chi = "$&chi_v"
set clo = "$&clo_v"
repeat 2
  repeat 22
    let cmid = ($clo + $chi)/2
    set hc = "$&cmid"
    alter vhtp = $hp
    alter vhtn = $hn
    alter vhcm = $hc
    op
    let cout = (v(aoutp) + v(aoutn))/2
    if cout > $dct
      set clo = "$hc"
    else
      set chi = "$hc"
    end
  end
  alter vhcm = $hc
  op
  let d0 = v(aoutp) - v(aoutn)
  set d0s = "$&d0"
  let hpx = $hp + 1e-5
  alter vhtp = $&hpx
  op
  let gd = (v(aoutp) - v(aoutn) - $d0s)/1e-5
  let hpn = $hp + ($ddt - $d0s)/gd
  set hp = "$&hpn"
  let chi_v = $hc + 0.002
  let clo_v = $hc - 0.002
  set chi = "$&chi_v"
  set clo = "$&clo_v"
end
alter vhtp = $hp
alter vhtn = $hn
alter vhcm = $hc
op
let held_diff_mv = 1000*(v(aoutp) - v(aoutn) - $ddt)
let held_cm_mv = 1000*((v(aoutp) + v(aoutn))/2 - $dct)
let out_cm_mv = 1000*($dct - $vcmt)
set heldd = "$&held_diff_mv"
set heldc = "$&held_cm_mv"
set outcm = "$&out_cm_mv"
destroy all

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
alter rhcm = 1
ac dec 20 1e3 2e9

let tv = -(ac1.v(aoutp)-ac1.v(aoutn))/(ac1.v(lp)-ac1.v(ln))
let ti = (ac2.i(vinjp)-ac2.i(vinjn))/(ac2.i(vmp)-ac2.i(vmn))
let tdm = (tv*ti-1)/(tv+ti+2)
let tcm = (ac4.v(aoutp)+ac4.v(aoutn))/(ac3.v(aoutp)+ac3.v(aoutn))-1
let gain = (ac1.v(aoutp)-ac1.v(aoutn))/(ac1.v(topp)-ac1.v(topn))
let beta = mag((ac1.v(topp)-ac1.v(topn))/(ac1.v(lp)-ac1.v(ln)))
let tdm_db = db(tdm)
let tcm_db = db(tcm)
let gain_db = db(gain)
let tdm_deg = 180+cph(tdm)*180/pi
let tcm_deg = 180+cph(tcm)*180/pi
* loop gains for the datasheet's plot
wrdata loop_gain.txt tdm_db tdm_deg tcm_db tcm_deg
meas ac f_dm when tdm_db=0 fall=1
meas ac pm find tdm_deg at=f_dm
meas ac f_cm when tcm_db=0 fall=1
meas ac cm_pm find tcm_deg at=f_cm
meas ac a0 find gain_db at=1e3
meas ac t0 find tdm_db at=1e3
meas ac beta_x find beta at=f_dm
let ugf = f_dm/1e6
let cm_ugf = f_cm/1e6
let gbw = ugf/beta_x
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cm_pm"
echo "dc_gain_db = $&a0"
echo "loop_gain_db = $&t0"
echo "ugf_mhz = $&ugf"
echo "cm_ugf_mhz = $&cm_ugf"
echo "beta_crossover = $&beta_x"
echo "gbw_mhz = $&gbw"
echo "out_cm_mv = $outcm"
echo "held_diff_mv = $heldd"
echo "held_cm_mv = $heldc"
.endc
.end
