Motnull resamp bias start-up from a 1 us VDDA ramp
* resamp is held in reset, as while RST_N is low, with both arrays on it. Its supply current is
* compared with its own value at 10 us. A bias that stays off draws almost nothing, and the 100 uA floor keeps such a
* run from reaching the 90% point, so that no figure is printed.

.include $ROOT/benches/levels.inc

* reset controls follow the supply through 1 kohm
rhi vdda hi 1k
rlo lo vssa 1k

xamp topp topn outp outn vcm lo hi hi lo hi lo bias_ok vdda vssa resamp

* both arrays in their reset state as load: stage-1 groups and Cf at VCM, stage-2 tops and
* bottoms at VCM
xdac1 topp topn outp outn vrefp1 vrefn1 vcm
+ lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi
+ hi lo hi lo hi lo hi lo hi lo lo hi hi lo vdda vssa cdac1
xdac2 t2p t2n outn outp vrefp2 vrefn2 vcm hi lo lo hi
+ lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi
+ hi lo hi lo hi lo hi lo hi lo hi lo lo hi hi lo vdda vssa cdac2

.control
set num_threads=1
alterparam supply_start = 0
alterparam supply_ramp = 1u
reset
save vdda#branch bias_ok
tran 10n 10u
let isup = -vdda#branch
meas tran i_final find isup at=10u
let floor = 100u
let target = 0.9*i_final
if i_final < floor
  let target = 1
end
meas tran t90 when isup=$&target rise=1
let time_us = t90*1e6
let current_ua = i_final*1e6
meas tran ok_v find v(bias_ok) at=10u
echo "time_us = $&time_us"
echo "current_ua = $&current_ua"
echo "bias_ok_v = $&ok_v"
.endc
.end
