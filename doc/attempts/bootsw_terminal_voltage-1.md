# bootsw_terminal_voltage, attempt 1: sequencing, isolated body, larger capacitor

Row: highest voltage across any two terminals of a bootstrapped-switch device over the sampling transient, at most 1.98 V at every corner (a row of the project's own configuration, from the Motnull architecture, section Stage 1).

What was done: the bottom plate is held grounded by a delayed local signal until the gate has its charge, the input reaches the bottom plate through a small LVT transmission gate that never sees the boosted node, the switch's p-well sits in a deep n-well tied to the bottom plate, the capacitor grew from 295 to 520 fF and the gate discharge was made gentler (doc/notes/bootsw-overstress.md).

Result (`stress` bench, 65 frames, schematic, one run per corner): 1.917 V at tt, 1.965 V at ss_cold, 2.047 V at ff_hot, against 2.897, 2.755 and 3.028 V before. The ff_hot excess came from edge kicks alone: the rising edge of `on` pushed `ctl` 66 mV above VDDA, the shared driver's `on_b` passed VDDA by 39 mV, and the gate dipped about 30 mV below VSSA.
