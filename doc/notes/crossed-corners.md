# Crossed corners

`make crossings` runs each block's shortest bench once at seven crossings of the specification's ranges, outside CI, through `runs/extra.toml` (the converter's configuration with more corners). The locked corners are unchanged. No mismatch; resamp and comp2 extracted, the other blocks schematic. Every run used the final layouts of resamp and comp2 (the extracted resamp netlist is the same file that CI simulates). The stress, trim and decision runs used the final schematics too. The startup, loop and settle runs were made before the last revisions of comp1, the trim DAC, the bootstrapped switch and cdac1's VCM switches, which sit on the stage-1 top plates and bottoms; they were not repeated.

| Corner | Process | VDDA | Temp | R and C |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 85 C | high |
| ss_cold_high | ss | 1.98 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_cold_rclow | ss | 1.62 V | -40 C | low |
| ff_hot_rchigh | ff | 1.98 V | 85 C | high |
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |

## Results

| Bench, figure | Limit | ss_hot_low | ss_cold_high | ff_hot_low | ss_cold_rclow | ff_hot_rchigh | sf | fs |
|---|---|---|---|---|---|---|---|---|
| startup, time_us | ≤ 5 | 1.38 | 1.00 | 1.37 | 1.28 | 1.05 | 1.23 | 1.30 |
| startup, current_ua | | 422 | 336 | 627 | 444 | 454 | 450 | 472 |
| loop, pm_deg | ≥ 55 | 88.8 | 88.1 | 86.5 | 85.0 | 85.4 | 85.9 | 84.4 |
| loop, cm_pm_deg | ≥ 45 | 91.7 | 83.1 | 90.3 | 87.5 | 83.6 | 82.7 | 84.2 |
| loop, gbw_mhz | (75, target) | 67.0 | 74.1 | 103.2 | 124.3 | 73.1 | 94.6 | 93.1 |
| loop, dc_gain_db | (66, target) | **52.6** | 69.0 | **41.0** | 65.5 | 69.0 | 68.3 | 66.3 |
| settle, error_fs2 | ≤ 0.0039 | 1.3e-4 | 2.2e-5 | 1.0e-5 | 2.3e-6 | 1.6e-5 | 2.0e-6 | 2.3e-6 |
| settle, cm_error_mv | ≤ 20 | 0.63 | 2.19 | 1.83 | 1.24 | 2.21 | 2.31 | 1.34 |
| stress, max_terminal_v | ≤ 1.98 | 1.830 | **2.067** | 1.716 | 1.877 | **2.002** | 1.838 | 1.877 |
| stress, max_forward_v | ≤ 0.3 | 0.173 | 0.185 | 0.196 | 0.220 | 0.169 | 0.195 | 0.186 |
| stress, thd_dbc | (-70, target) | -84.4 | -87.9 | -88.6 | -86.9 | -88.8 | -87.9 | -89.7 |
| stress, ron_mid_ohm | | 97.8 | 53.7 | 84.3 | 71.5 | 71.4 | 63.5 | 69.2 |
| decision, time_ns at 0.5 mV | ≤ 3 | 1.02 | 0.90 | **fails** | 1.24 | **fails** | **fails** | 0.86 |
| trim, residual_steps | ≤ 1 | 0.50 | 0.52 | 0.50 | 0.50 | 0.50 | 0.50 | 0.50 |
| trim, step_mv | | 1.93 | 1.91 | 1.80 | 1.80 | 1.92 | 1.83 | 1.90 |

## What failed

- The residue amplifier's DC gain falls to 52.6 dB at ss_hot_low and 41.0 dB at ff_hot_low (loop bench, output at -0.1 V differential). At 1.62 V and 85 C the folded cascode's output devices lose their headroom. The rows that the bench judges (phase margins, settling, output common mode) still hold, but 41 dB leaves a 3.9% stage gain error, which the converter rows at the locked corners do not see. It is listed in `signoff/pending` as `crossed_low_supply_gain` and has not been mended.
- The bootstrapped switch passes 1.98 V wherever VDDA is 1.98 V (2.067 V at ss_cold_high, 2.002 V at ff_hot_rchigh), as at ff_hot, because edge kicks take nodes a few tens of mV past the rails. This is the open row `bootsw_terminal_voltage`.
- comp2 decides -0.5 mV the wrong way at ff_hot_low, ff_hot_rchigh and sf, as at ff_hot: the extracted comparator has a systematic offset of about 0.5 to 0.7 mV at the fast corners. This is the open row `decision_time` of comp2's configuration.

Everything else holds at every crossing. The trim bench ran without mismatch here, so its residual reads about half a step wherever comp1's own offset is small.
