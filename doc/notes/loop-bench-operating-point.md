# Loop bench: operating point from the circuit's own amplify state

The first loop bench set its DC point with ideal elements. A behavioural source drove resamp's CMFB sense node `cmc` through 1 Gohm, and 10 Gohm resistors tied each stage-1 top plate to the opposite output. Both held the output common mode at VCM, where the circuit does not sit at the end of amplify, and the source was a behavioural element inside the IP. GBW was also computed with the feedback factor at 1 kHz (0.206 to 0.224), while at the loop's crossover it is 0.232 to 0.238, so the printed GBW read 6 to 13% high.

The bench now runs a 200 ns transient of the same deck first (reset, then amplify from R10 with stage-1 code 10000), and takes the levels of the floating nodes at R19: both top plates and `cmc`. These are held through 1 Gohm from fixed sources. Junction leakage and gmin pull on the floating nodes, so the held levels are then trimmed until the operating point gives the transient's outputs: the sense node by bisection (the output common mode is a steep function of it), the top plates by Newton steps. The bench prints how far the held point still is from the transient (`held_diff_mv`, `held_cm_mv`, about 1 mV at tt). GBW is now the unity-gain frequency divided by the feedback factor at that frequency (`beta_crossover`).

1 Tohm holds were tried first and failed: gmin on the switch junctions (1e-12 S) then set the top plates about 95 mV below their transient level, and the output common mode railed.

The loop gain is taken with every block that touches the stage-1 top plates attached (bootstrapped switches off, calibration switch off, comp1 in reset with its trim DAC at mid code), and with CDAC2 and comp2 on the outputs, from the fixture `benches/amplify.inc` that the settle bench shares.
