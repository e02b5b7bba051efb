# bootsw: edge kicks past the rails

The bootstrapped switch no longer takes its phases straight from the shared sampling driver. Each driver output goes through about 7 kohm of poly (`xron`, `xroff`, high_po, 0.35 x 6 um) into a 50 fF MIM, and the switch works from these local copies, `ons` and `off`, with edges of about 0.4 ns. No transistor in the switch has a terminal on `on` or `on_b`. Both copies have the same RC, so the order of events at the two edges stays as the overstress note for the bootstrapped switch describes it.

## What went wrong

The stress row limits the voltage across any two terminals to 1.98 V, which is VDDA at ff_hot. The previous switch reached 2.047 V there, from edge kicks only:

- The driver's outputs pass the rails by 15 to 40 mV at each edge. The first inverter of `drv` couples the 100 ps input edge into `on_b` just before it switches, and both outputs ring for about 0.3 ns after it. Every device gated by them saw up to 2.018 V.
- The fast rising edge of `on` kicked `ctl` 66 mV above VDDA through `xpz` and `xnz`, and the fast falling edge of `on_b` kicked `mid`, and through `xng1` the gate, about 30 mV below VSSA.
- At ss_cold the cascode `xng1` took 1.965 V between the falling gate and `mid`, because `xng2` pulled `mid` down faster than the gate could follow.

The RC keeps the ringing out, because the local node is still far from the rail when the driver rings, and the slower edges give the holding devices time to absorb what couples in. The slower `off` also lets `mid` fall more nearly with the gate, which brings the `xng1` peak at ss_cold below 1.89 V.

The slow edges broke the order of events at turn-off in two ways before the sizes settled:

- With the old 0.5 um `xpz`, `ctl` rose so late on the slow `ons` that `xpg` was still on while the gate discharged. The discharge then drained the top plate too, the capacitor lost about 0.15 V, and when the bottom plate was grounded the top plate fell far enough below VDDA to forward-bias `xpc`'s source by 0.245 V at ss_cold. `xpz` is now 2 um, so `xpg` is off before the gate falls.
- With `xpg` off early, the top plate stayed at the input plus the capacitor voltage while the gate fell to VSSA, which put 1.96 V across `xpg` at tt. `xdp` is now 4 um, so `late_b` rises and `xnb` grounds the bottom plate soon after the gate discharge starts, and the top plate comes down with it.

Two more MIMs take the remaining kicks: `xcl` on `late_b` grew to 50 fF, so the bottom plate stays grounded a little longer while the gate takes its charge, and a new 40 fF `xclt` on `late` absorbs the kick when the bottom plate jumps to the input through `xtn1`.

The stress bench counts the poly resistors between their two ends only. They sit on field oxide, and the kit models their tie to the substrate as a capacitance alone.

## Results

Runs of the `stress` bench (`signoff sim signoff/adc.toml stress`, 65 frames, one run per corner), schematic except resamp, which is held in reset and comes from its extraction. The previous figures are those of the overstress note for the bootstrapped switch.

| Figure | tt before | tt now | ss_cold before | ss_cold now | ff_hot before | ff_hot now |
|---|---|---|---|---|---|---|
| Highest voltage across two terminals (V) | 1.917 | 1.832 | 1.965 | 1.885 | 2.047 | 2.004 |
| Largest junction forward bias (V) | 0.191 | 0.192 | 0.165 | 0.180 | 0.228 | 0.216 |
| THD of the held samples (dBc) | -92.8 | -84.7 | -69.4 | -75.8 | -103.0 | -86.7 |
| On-resistance at mid-scale (ohm) | 66.3 | 66.2 | 69.1 | 69.9 | 72.0 | 71.9 |
| Tracking error at the end of a full-scale step (mV) | 0.074 | 0.062 | 0.335 | 0.249 | 0.048 | 0.042 |
| Driver overshoot past the rails (V) | 0.047 | 0.038 | 0.058 | 0.050 | 0.039 | 0.034 |

The figures under "now" include the wider VCM switches of `cdac1` (12 um per 48 units instead of 8 um), which carry the tracking current during sampling. With the new switch on the old `cdac1` the same runs gave -89.5, -70.0 and -87.0 dBc THD and 0.074, 0.368 and 0.048 mV tracking error at tt, ss_cold and ff_hot, so the wider VCM switches moved ss_cold from the edge of the -70 dBc target to -75.8 dBc. They load VCM and the residue amplifier's feedback network a little more. At ss_cold the `loop` bench gives 90.5 deg phase margin and 71.7 MHz GBW with either width, and the `settle` bench gives an error of 0.000334 FS2 with the wider switches (one run each, resamp and comp2 extracted, the rest schematic).

## Planted fault

The sign-off configuration carries the fault `bootsw_bottom_plate_early`, a patch that gates `xnb` from `off` instead of `late_b`, the slip that the first version of this switch made. The bottom plate is then released before the gate has its charge, and at ff_hot the stress bench shows 0.463 V of forward bias against 0.216 V for the correct switch (one run each, 65 frames, schematic), so the forward-bias row fails.

## What is still open

At ff_hot the highest terminal voltage is still above the limit. VDDA itself is 1.98 V there, so any node that passes a rail at all, across a device whose other terminal is at the opposite rail, fails the row. Every real edge kicks its neighbours a little, so a switch of 1.8 V devices switching between the rails can at best reach the limit exactly at ff_hot, never meet it with margin. What remains at ff_hot, in an 11-frame version of the deck (schematic), is listed below.

| Pair | Voltage | Cause |
|---|---|---|
| `xtp2` bottom plate to its n-well | 2.003 V | the bottom plate dips 23 mV below VSSA at turn-on, the IR drop across `xnb` while the gate takes its charge through the capacitor |
| `xpc` and `xng1`, gate node to VDDA | 1.996 V | the gate dips 16 mV below VSSA at turn-off, most likely pulled through the switch when `xnb` grounds the bottom plate |
| `xln` and `xtn1`, `late` to VSSA | 1.995 V | `late` is kicked 15 mV above VDDA when the bottom plate jumps to the input |

The THD at ff_hot is 16 dB worse than with the previous switch, and at tt 3 dB worse on the old `cdac1` and 8 dB on the new one, though still well inside the -70 dBc target. We have not traced it. The likely cause is the slower `off` edge, which makes the time from the end of the window to the switch opening depend more on the input, together with the bottom plate now being grounded earlier at turn-off. A faster rising `off` with a slow falling one (a local inverter rather than a plain RC) is the next thing to try.
