# bootsw_terminal_voltage, attempt 2: local RC-shaped phases

Row: as in attempt 1, at most 1.98 V across any two terminals at every corner.

What was done: `on` and `on_b` each reach the switch through about 7 kohm of poly into 50 fF, so no device of the switch touches the shared driver's ringing outputs, and the switch runs on edges of about 0.4 ns. Three sizes moved to keep the order of events at turn-off (`xpz` 2 um, `xdp` 4 um, 50 fF on `late_b`), and a 40 fF MIM on `late` takes the kick when the bottom plate joins the input (doc/notes/bootsw-edge-kicks.md).

Result (`stress` bench, 65 frames, schematic, resamp extracted, one run per corner): 1.832 V at tt, 1.885 V at ss_cold, 2.004 V at ff_hot. At ff_hot VDDA is itself 1.98 V, so any node that passes a rail by a few mV fails the row. What is left there: the bottom plate dips 23 mV below VSSA at turn-on, the gate 16 mV below VSSA at turn-off, and `late` is kicked 15 mV above VDDA (11-frame scratch runs).

Analysis: a device whose terminals swing rail to rail sits exactly at the limit at ff_hot, and the coupling of any real edge adds to it, so only clamping the kicked nodes (or a supply below the limit) can take the last 24 mV away. A third attempt has not been made.
