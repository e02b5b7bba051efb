# Power-up on transistors

`make powerup CORNER=...` runs `benches/powerup.sp` through `runs/extra.toml`, outside CI. VDDA and VDDD ramp from 0 over 1 us, RST_N rises at 1.05 us, before the bias can report, and a DC input sits at the centre of code 320. The sequencer has to wait for BIAS_OK, run its idle frames, trim comp1, measure OFFSET and then convert. No mismatch, resamp and comp2 extracted, the other blocks schematic, sequencer in d_cosim.

| Figure | ss_cold | ff_hot |
|---|---|---|
| BIAS_OK when RST_N rises | -13 uV | 74 uV |
| BIAS_OK rises | 1.649 us | 1.133 us |
| First DVALID | 4.118 us | 3.518 us |
| Four codes after calibration | 320 320 320 320 | 320 320 320 320 |
| Stored trim code, OFFSET | 31, 0 | 31, 0 |
| CPU time | not recorded | not recorded |

At ff_hot the bias reports 83 ns after RST_N rises, within the first frame, so that run exercises the gating by a single boundary. At ss_cold it reports 0.6 us after RST_N, and the first DVALID comes three frames later than at ff_hot. Both runs were made on the current netlists (`signoff sim runs/extra.toml powerup --corner ss_cold,ff_hot`).
