# bootsw: sampling instant set by the bottom plate

While repairing the overstress of the bootstrapped switch, we first let the bottom plate define the turn-off as well. `late_b` rose slowly, `xnb` pulled the bottom plate down, and the gate followed the top plate through `xpg` before a weak discharge finished the job. The held samples then had -60 dBc THD at tt (16-frame scratch version of the `stress` deck at 2.19 MHz, schematic). The switch opened 1.6 ns after `on` fell for a positive input and 2.4 ns after it for a negative one, because at a low input the gate has to fall further before the switch opens, and only the slow discharge did that.

We then discharged the gate directly from `on_b` through `xng1` and `xng2`, as in the usual bootstrapped switch, while `xnb` pulled the bottom plate down one stage later. The switch then opened about 0.26 ns after the window closed for every input, within about 20 ps, and the same scratch deck gave -90 dBc at tt (-92.8 dBc in the full `stress` run at tt). The gate is still discharged this way, now from `off`, a local RC copy of `on_b`. The stress figures and THD of the present switch are in the note on edge kicks past the rails.
