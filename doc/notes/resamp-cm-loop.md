# resamp: measuring the common-mode loop

The common-mode loop of resamp closes inside the block: output, sense capacitors, `cmc`, sink gates, output. No port lies on it, so Middlebrook's injection at the outputs sees only the weak outer loop through Cf and the input pair. In a scratch run of an early version it read -37 dB at 1 kHz and never crossed 0 dB.

The loop bench therefore finds the common-mode loop gain from Blackman's relation at the outputs. A common-mode current is injected into both outputs twice, once as built and once with `cmc` held by a 1 F capacitor, and T = Z_held/Z_working - 1. Holding `cmc` also places the sense capacitors at ground instead of in series with the sink gates, which changes the output load by about 0.04 pF out of 2 pF. The differential loop does pass through the outputs, so it keeps Middlebrook's method.

The bench holds `cmc` at the level that a transient of the same deck gives it at the end of amplify, so the layout must label `cmc`.

A second point concerns the state of the stage-1 array. With every group at mid, each group's bottom plates reach VCM through its mid switch (about 2.6 kohm for group 1 at ss_cold), which puts a zero near 37 MHz into the feedback factor and a phase lead of about 20 degrees at crossover. The bench therefore uses an ordinary code (10000), whose bottoms sit on the low-resistance reference switches.
