# bootsw: overstress at the sampling edges

The bootstrapped switch charges a 520 fF MIM to VDDA while it is off and then puts it between the input and the gate of a 12 um NMOS, so the gate sits a nearly constant Vb (about 0.92 VDDA) above the input. The switch's own p-well is isolated in a deep n-well on VDDA and tied to the bottom plate, which follows the input while the switch is on and sits at VSSA while it is off. The gate then never sees more than Vb against any terminal of the switch. The discharge cascode `xng1` has its own isolated p-well on its source for the same reason.

## What went wrong

In the first version the bottom plate was released (`xnb` off on `on_b`) at the same moment as the top plate was connected to the gate. For about 0.2 ns nothing drove the bottom plate, so the charge that the gate node took from the capacitor pulled the whole capacitor down until the bottom plate's n+ junctions clamped it. At ff_hot with a full-scale input the bottom plate reached -0.46 V and the top plate fell 0.5 V below VDDA, which forward-biased `xpc`'s source into its own well. `xpz` then saw 2.4 V. In steady tracking the switch and `xni` also had their bodies on VSSA, so their gates sat Vin + Vb (up to 3.0 V) above the body, and so did the drain of `xng1`.

## Fix

- The bottom plate is now grounded by `xnb` on a local signal `late_b`. It falls slowly after `on` rises (a 0.42/0.5 um NMOS into a 32 fF MIM), so the gate first takes its charge from the top plate while the bottom plate is still held, and only then is the bottom plate released. It rises one stage after `on` falls.
- The bottom plate reaches the input through a small LVT transmission gate of two series pairs, one on `on`/`on_b` and one on `late`/`late_b`. It opens at once when `on` falls, before `xnb` pulls the plate down, so the input is never shorted to ground through the bottom plate. Its gates never see the boosted node.
- The capacitor grew from 295 fF to 520 fF, so the gate node takes a smaller share of its charge and the top plate droops less below VDDA while the gate charges.
- The gate discharge is gentler. `xng2` is 1 um and `xng1` 4 um, so `mid` stays up while the gate falls and the cascode never takes the whole boosted voltage.
- The isolated p-well junctions are estimated capacitors. The kit's `pw2dn` diode model stalled the transient with "timestep too small" on these nodes, so they carry no diode, and the stress bench checks that they never approach conduction.

## Results

Runs of the `stress` bench (65 frames of 200 ns, full-scale 2.42 MHz input from 50 ohm a side, both switches on the real stage-1 load), schematic, one run per corner. The new figures come from `signoff sim signoff/adc.toml stress`. The old figures come from the same deck with the device lists of the previous switch (the netlist at commit 856bd6b), run in plain ngspice with the kit sections of `tools/blockbench.py`. A run takes 3.6 to 5.3 CPU-minutes here, depending on the load of the machine.

| Figure | tt old | tt new | ss_cold old | ss_cold new | ff_hot old | ff_hot new |
|---|---|---|---|---|---|---|
| Highest voltage across two terminals (V) | 2.897 | 1.917 | 2.755 | 1.965 | 3.028 | 2.047 |
| Largest junction forward bias (V) | 0.407 | 0.191 | 0.430 | 0.165 | 0.424 | 0.228 |
| THD of the held samples (dBc) | -89.9 | -92.8 | -68.9 | -69.4 | -90.7 | -103.0 |
| On-resistance at mid-scale (ohm) | 77.8 | 66.3 | 83.5 | 69.1 | 81.2 | 72.0 |
| Tracking error at the end of a full-scale step (mV) | 0.090 | 0.074 | 0.412 | 0.335 | 0.055 | 0.048 |
| Driver overshoot past the rails (V) | 0.057 | 0.047 | 0.069 | 0.058 | 0.035 | 0.039 |

The tracking error is taken 38.5 ns into a window whose held value started at the opposite extreme, at an input peak. It stays under half an LSB (0.78 mV) at every corner.

## Later changes

The figures above are those of this repair. Two things stayed open after it, and both are handled in the note on edge kicks past the rails. At ff_hot the highest terminal voltage, 2.047 V, came from kicks of a few tens of mV at the rail-to-rail edges (the sampling driver's own overshoot, `ctl` kicked above VDDA, the gate kicked below VSSA), not from a boosted node. At ss_cold the THD of -69.4 dBc was set by the stage-1 bottom-plate switches to VCM, which carry the tracking current and are weakest there. In a scratch copy of `cdac1` with those switches four times wider (16-frame version of the deck at 2.19 MHz, ss_cold) the THD went from -72 dBc to -87 dBc.

The stage-1 top-plate parasitic with the new switch is 84.0 fF (`benches/cp1.sp`, tt, schematic), the same as before, so REF1 does not move.
