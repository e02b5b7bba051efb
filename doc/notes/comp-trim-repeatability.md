# Trim search decided on integration error

In a whole-converter offset run at tt (mismatch sample 1) the comp1 trim search ended five steps apart between two integration tolerances (ngspice `xtrtol` 1 and 2), although both runs met the offset row. The cause is in the simulation, not in the circuit. The whole-converter decks drive CLK from a tanh-shaped behavioural source, which has no breakpoints, and let the time step grow to 5 ns. A step can then run across comp1's evaluation. The StrongARM integrates for about 60 ps and regenerates in a few hundred, so when the solver jumps over that window, the latch falls to whichever side the Newton iterations reach first, and the decision no longer follows the input. Conversions hide this because the redundancy absorbs comp1 errors of up to 16 LSB. The trim search turns every wrong vote into a wrong code.

We showed it on the trim testbench (`benches/trim.sp`), with comp1 firing once a cycle while its input ramped from -20 mV to +20 mV in 1 mV steps at trim code 31 (tt, no mismatch, schematic):

| Clock source | Maximum step | trtol | Decisions over the ramp |
|---|---|---|---|
| tanh, no breakpoints | 2 ns | 7 | `0001010000101111001100110111010111011011`, ones from -16 mV on |
| tanh, no breakpoints | 0.1 ns | 7 | `0000000000000000000001111111111111111111` |
| tanh, no breakpoints | 2 ns | 1 | `0000000000000000000001111111111111111111` |
| pulse, 100 ps edges | 2 ns | 7 | `0000000000000000000001111111111111111111` |
| pulse, 100 ps edges, KLU and device bypass | 5 ns | 7 | `0000000000000000000001111111111111111111` |

A tolerance of 1, which ngspice sets whenever XSPICE devices are present, keeps the solver on the edge in this case, and 2 is already loose enough for small inputs to go either way. That is the size of input the trim search works with, since it decides within a few steps (a few mV) of comp1's threshold.

The trim testbench therefore drives CLK from a pulse source with 100 ps edges, whose breakpoints force time points onto every comparator evaluation. With them the decisions no longer depend on the time step (last two rows). These runs were made with the first VCM-centred trim DAC (1 k steps), and the search itself under mismatch was not repeated at a second tolerance.

KLU and device bypass, which the whole-converter decks use, made this testbench 7 to 12 times slower (105 s against 14 s for one search step, 340 s against 28 s for the ramp above), so the trim testbench does without them.

The whole-converter decks now drive CLK from the same kind of pulse source. A rerun of the offset deck at `xtrtol` 1 and 2 on the pulse clock has not been made.
