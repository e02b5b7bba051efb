Motnull resamp bias start-up from a 1 us VDDA ramp
* resamp is held in reset, as while RST_N is low. Its supply current is compared with its own
* value at 10 us. A bias that stays off draws almost nothing, and the 100 uA floor keeps such a
* run from reaching the 90% point, so that no figure is printed.

* 1 us ramp from 0.1 us, through 1 ohm
vsup sup 0 pwl(0 0 0.1u 0 1.1u {vdd})
rsup sup vdda 1
vssa vssa 0 0
vvcm vcms 0 0.9
rvcm vcms vcm 10

* reset controls follow the supply through 1 kohm
rhi vdda hi 1k
rlo lo vssa 1k

xamp topp topn outp outn vcm lo hi hi lo hi lo bias_ok vdda vssa resamp
ctopp topp vssa 4.4p
ctopn topn vssa 4.4p
cloadp outp vssa 1.9p
cloadn outn vssa 1.9p

.control
set num_threads=1
save vsup#branch bias_ok
tran 10n 10u
let isup = -vsup#branch
meas tran i_final find isup at=10u
let floor = 100u
let target = 0.9*i_final
if i_final < floor
  let target = 1
end
meas tran t90 when isup=$&target rise=1
let time_us = (t90-0.1u)*1e6
let current_ua = i_final*1e6
meas tran ok_v find v(bias_ok) at=10u
echo "time_us = $&time_us"
echo "current_ua = $&current_ua"
echo "bias_ok_v = $&ok_v"
.endc
.end
