# Power-up on transistors

`make powerup CORNER=...` runs `benches/powerup.sp` through `runs/extra.toml`, outside CI. VDDA and VDDD ramp from 0 over 1 us, RST_N rises at 1.05 us, before the bias can report, and a DC input sits at the centre of code 320. The sequencer has to wait for BIAS_OK, run its idle frames, trim comp1, measure OFFSET and then convert. No mismatch, resamp and comp2 extracted, the other blocks schematic, sequencer in d_cosim.

| Figure | ss_cold | ff_hot |
|---|---|---|
| BIAS_OK when RST_N rises | 1.8 uV | 0.9 mV |
| BIAS_OK rises | 1.164 us | 1.065 us |
| First DVALID | 3.517 us | 3.517 us |
| Four codes after calibration | 320 320 320 320 | 320 320 320 320 |
| Stored trim code, OFFSET | 31, 0 | 31, 0 |
| CPU time | 9.8 min | 13.3 min |

At ff_hot the bias reports only 15 ns after RST_N rises, so that run exercises the gating by a single boundary. Both runs were made before the last revisions of the trim DAC, the bootstrapped switch and the resamp layout in this change, and they have not been repeated on the final netlists.
