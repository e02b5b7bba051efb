# Model parameters from block simulations

The error model takes its parameters from three ngspice runs at the run's corner and mismatch sample, made by model/params.py from the decks in model/decks/. Each deck is the header, the cell netlist and benches/levels.inc followed by the deck's body, and prints its figures as `name = value` lines, which the script reads strictly.

| Deck | Fixture | Figures |
|---|---|---|
| amplify | the amplify fixture of the settle and loop benches | every unit capacitor of both arrays, Cp1 and Cp2, the OTA's static transfer and offset, settling at R19, output noise |
| comparators | comp1 on the stage-1 top plates with its trim DAC, comp2 on the stage-2 top plates, both clocked through clkbuf | comp1 offset at trim codes 32 and 24, comp2 offset, noise of both |
| sampler | the bootstrapped switches on the stage-1 array, as in the stress bench | harmonics 2 to 5 of the held samples |

## One netlist for the arrays and the amplifier

ngspice draws mismatch in netlist order, so the same instance gets another value in another deck. The unit capacitors, Cp1 and the amplify runs therefore share one netlist, and the OTA's gain is worked out against the capacitors of that same draw. Parameters are changed with alterparam and reset, which keeps the draw.

The OTA's input is taken as the top-plate difference that charge conservation gives for the measured units and Cp1, and not as the simulated node difference. The offset then includes the amplify switch's injection, and the model's own charge equation returns the simulated outputs at every measured level. Cp1 and Cp2 are measured in the hold state (amplify and stage-2 top switches open), so the OTA's input capacitance is part of the gain figure rather than of Cp1.

Five amplify runs start from their own sampling with group 4 up (+0.2 V out), group 5 up (+0.1 V), every group at mid, group 5 down and group 4 down. Each gives its value at R19 (200 ns) and a static value 59 ns later, and the settling error is the difference. A first version stepped the bottoms through the five levels within one amplify phase, 60 ns a level, to save CPU time. Its zero level came out 0.14 mV (at the output) away from a run sampled at zero, so every level now starts afresh.

## Comparators

Each offset comes from a bisection of ten firings, one per clock cycle, with the bounds taken from the top-plate difference 50 ps before each firing. The trim step is the offset at code 24 less the offset at code 32, over eight codes. A higher code lowers the offset, so the step is positive. Noise is the estimate of the block benches, a StrongARM copy frozen early in evaluation, integrated from 1 kHz to 1/(2 Tint) with Tint taken from the same run.

## Sampler

Eleven frames at 5 MS/s with five input periods put harmonics 2 to 5 on bins of their own, at 2.27 MHz rather than 2.4 MHz. The phase of harmonic k is given against k times the fundamental's phase.

## Estimates

The noise figures are estimates, because ngspice has no periodic noise analysis. The amplifier's noise is taken at an operating point held by noiseless 1 Gohm paths (top plates to their Cf bottoms, CMFB sense node to its replica), integrated from 1 kHz to 10 GHz.
