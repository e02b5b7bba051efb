# comp1 trim: reference, settling and search

## Trim DAC

Each trim output sits in a string from VREFP1 to VSSA: an upper rheostat, a 48.3 k upper arm, the output node, a 91.6 k lower arm and a lower rheostat. Both rheostats are 6-bit binary chains of 553 ohm steps, and each segment is shorted by a switch whose width is inversely proportional to the segment, so that the on-resistance shows up as a gain error rather than as DNL. The two rheostats of a string take complementary codes, so the string holds the same total at every code. In the trimp string a bit at 0 shorts its lower segment and a bit at 1 its upper one, and the trimn string is the mirror image, so trimp rises and trimn falls with the code. At mid code the lower part of each string is 0.6235 of the whole, which puts both outputs on VCM = 0.6235 VREFP1 at every corner. The two strings draw 16.3 uA from VREFP1 at tt, and the current does not depend on the code.

The lower rheostats switch with LVT NMOS devices whose sources sit within 0.3 V of VSSA. The upper rheostats sit between about 1.16 V and VREFP1, where an NMOS has no gate drive, so they switch with PMOS devices in a well tied to VREFP1. Their gates share the bit lines of the NMOS switches of the same string, with opposite effect. The widest PMOS (bit 0, 80 um) sits at VREFP1, where its gate drive is highest. The bit 3 to 5 switches sit about 0.3 V lower and are made 1.5, 2 and 2.6 times wider than the width ratio, which keeps their share of on-resistance close to that of bits 0 to 2. With the ratio alone, the step from code 31 to 32 came out 1.1 steps short at tt and 2 steps short at ss_cold (scratch runs of `blk_trimdac`). A dummy of the same size on the opposite bit beside each switch takes back its channel charge (see "Trim DAC settling glitch from switch gate charge").

The previous DAC had one rheostat a side. Its strings then changed their total with the code, the common mode dropped by 40 mV at both ends of the range, and the calibration pair's gain fell with it, so the trim step near codes 0 and 63 was about a quarter smaller than at mid code. With the complementary rheostats the common mode stays within 1 mV over all codes (`cm_spread_mv`).

We also tried a higher string resistance, which lowers the current and the on-resistance share. With 1.1 k steps and the upper rheostat in the other order (bit 5 at VREFP1) the PMOS junctions slowed the outputs so much that a 48 to 16 step was still 3 steps short at the first vote (scratch run of `blk_trimdac`, tt). The order and the resistance above settle to a few thousandths of a step.

| Figure (`blk_trimdac`, schematic, no mismatch) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Differential step (mV) | 8.45 | 8.46 | 8.43 |
| DNL, worst (steps) | +0.24 | +0.20 | +0.35 |
| INL (steps) | 0.18 | 0.12 | 0.21 |
| Common mode at mid code (V) | 0.901 | 0.900 | 0.901 |
| Common-mode spread over all codes (mV) | 0.76 | 0.96 | 0.73 |
| Current from VREFP1, worst code (uA) | 16.3 | 14.9 | 18.3 |
| Settling at the first vote, steps of up to 32 codes (steps) | 0.0013 | 0.0026 | 0.0003 |
| Settling at the first vote, 47 to 0, 0 to 63 and 63 to 0 (steps) | 0.0019 | 0.0079 | 0.0002 |

Every step of the search and of the start of a calibration (32 to 48, 32 to 16, 48 to 16, 16 to 48, the MSB transitions 31 to 32, 15 to 16, 47 to 48 and back, and 0 or 63 to 32) settles to far less than a quarter step in the 38.5 ns before the first vote, and so do the full-scale steps that only TRIM_LOAD makes.

## Search testbench

`benches/trim.sp` runs the search as the sequencer does, on comp1 with its real neighbours: cdac1 with every bottom at VCM, the calibration switches closed, both bootstrapped switches open and resamp held in reset. The code lines, cal, samp and en1 come from bench sources through `drv` drivers, 1.5 ns after their clock edge, and clkbuf gates the comparator clock. Each step sets its code at R0 and fires comp1 at R4, R5 and R6, and a majority of ones clears the bit. The whole search is one transient, paused after each step's votes (ngspice `stop` and `resume`) while the control block sets the next code. We leave out the three idle cycles that the sequencer spends after the votes, because the DAC has settled from the votes by then.

After the search the testbench opens cal, closes the sampling switches and finds comp1's threshold by a successive approximation on the differential input: comp1 fires once a cycle, the control block moves the input 0.2 ns after reading each decision, and every decision halves the window. Three such searches run. The first, at the final code, spans ±3 mV around zero in 8 firings and places the threshold to 0.012 mV. The second runs at the neighbour code on the other side of zero, and the third 24 codes away, in 9 firings over ±16 mV (0.03 mV). Each code change gets the same 38.5 ns to the first firing as a search step.

| Figure | Meaning |
|---|---|
| `final_code` | code left by the search |
| `residual_mv` | threshold at the final code |
| `residual_steps` | `residual_mv` over the step to the neighbour code (row `trim_residual`, at most 1) |
| `step_mv` | trim step referred to comp1's input, from the thresholds 24 codes apart |
| `raw_offset_mv` | threshold at mid code (31.5), extrapolated from the final code with `step_mv` |
| `offset_per_half_range` | `raw_offset_mv` over 31.5 steps (row `trim_range_sigma`, sigma at most 0.25, so the range is at least 4 sigma) |

The residual is taken against the local step, because a search that decides correctly ends on one side or the other of the code where the threshold crosses zero and leaves less than that one step. Against the average step, a correct search next to a code of positive DNL read above 1 (1.06 at ss_cold sample 2 in a run with the average step, final code 38, where code 39 drew two votes of three). A search that ends a code or more away reads above 1 either way. A threshold search that answers the same way every time has its threshold outside its window, and it sets both row figures to 99, as does a step that is not positive, so a search that ends out of reach fails instead of passing on a guessed step.

The threshold searches replace two ramps of 16 firings each. The ramps placed the residual only to 0.375 mV, about 0.2 step, and the far threshold to 2 mV, and with them the transient ran to 832 ns instead of 782 ns.

## Results

Every figure below is from `signoff sim signoff/adc.toml trim --samples 8 -j 1` at each corner, with resamp extracted and every other block schematic. The rows run 5 and 8 samples, and we ran 8 for both.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Final codes, samples 1 to 8 | 30 37 33 28 25 27 36 26 | 30 38 33 27 26 26 37 26 | 31 37 33 29 25 26 36 26 |
| `residual_steps`, worst of 8 (row at most 1) | 0.92 (sample 7) | 1.10 (sample 2) | 1.12 (sample 6) |
| `residual_mv`, worst of 8 | 1.51 | 1.89 | 2.17 |
| `step_mv`, mean of 8 (range) | 1.81 (1.59 to 2.11) | 1.85 (1.53 to 2.38) | 1.75 (1.57 to 2.00) |
| `raw_offset_mv`, sigma of 8 (extremes) | 8.2 (-9.9, +9.1) | 8.9 (-10.5, +11.6) | 8.0 (-10.4, +8.9) |
| `offset_per_half_range`, sigma of 8 (row at most 0.25) | 0.149 | 0.163 | 0.150 |
| CPU time for 8 samples | 11.7 min | 12.9 min | 12.0 min |

`trim_range_sigma` is now met with margin at every corner. comp1's offset has a sigma of about 9 mV where it had 14 mV with half the input fingers, and the step no longer shrinks towards the ends of the code. The mean referred step moves by +2.3% (ss_cold) and -3.0% (ff_hot) from its tt value, well inside the ±25% that the step must hold. From sample to sample it spreads by about ±15%, which the previous DAC showed as well. The calibration pair's gain depends on its threshold against that of the main pair, in the same way as it depends on the trim common mode (see "Trim gain of the comp1 calibration pair").

`trim_residual` misses at ss_cold sample 2 (1.10 steps) and ff_hot sample 6 (1.12 steps), and is met at tt (0.92). In both samples the search and the threshold search disagree by a fraction of a step. At ss_cold the search ended at code 38 after code 39 drew two ones in three votes, so at code 39 comp1 sat on its threshold under the search's conditions, while the threshold search puts it at +0.15 mV there. At ff_hot code 27 drew three ones, while the threshold search puts it at +0.24 mV. Each search is then read as one code short. The cause has not been traced. Both differences have the same sign, and the conditions differ in two ways: the search fires comp1 three times after four idle cycles with the top plates on the calibration switches, while the threshold search fires it every cycle with the top plates on the bootstrapped switches and the 50 ohm source. A threshold search that samples the input and then fires comp1 with the top plates floating, as in a conversion, would show which threshold the converter sees.

The testbench takes 88 s (tt) to 97 s (ss_cold) of CPU time a sample, counted from the 8-sample totals, against about 75 s for the previous round. The threshold searches shorten the transient from 832 ns to 782 ns. In direct ngspice runs of one tt sample with the new circuits, the ramps took 79 s of analysis time and a version with two threshold searches 67 s, and the third search adds back part of that. The rest of the increase comes from the larger DAC and comp1 and from a busier machine, which we did not separate.

## Verification

`blk_comp1` (schematic, no mismatch) gives comp1 with this DAC:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trim range referred to the input, codes 0 and 63 (mV) | ±58.0 | ±65.9 | ±56.3 |
| Mean trim step over all codes (mV) | 1.84 | 2.09 | 1.79 |
| Input noise while integrating, estimate from .noise (mV rms) | 0.61 | 0.51 | 0.67 |
| Delay for 1 mV (ns) | 0.65 | 1.09 | 0.49 |

Without mismatch the step moves by +13.5% (ss_cold) and -3% (ff_hot) from its tt value. The noise stays below the 1.6 mV rms that the redundancy budget allows comp1, and the delay leaves most of the 3.5 ns between the rising edge and the bridge's sampling point before the falling edge. The eight input fingers a side raise the stage-1 top-plate parasitic Cp1 from 84 fF to 87.0 fF (`benches/cp1.sp`, tt), which moves REF1 from 1.0870 V to 1.0878 V.

Not run: the whole-converter offset and staircase decks with this DAC and comp1, and with a clock that has breakpoints. The threshold searches have not been checked against a deliberately broken search.
