# comp1 trim: reference, settling and search

## Trim DAC

Each trim output is a divider from VREFP1 to VSSA: a 64.7 k upper arm, the output node, a 59.8 k lower arm and a 6-bit binary rheostat of 1.45 k steps down to VSSA. An LVT NMOS shorts each rheostat segment, with its width inversely proportional to the segment, so that its on-resistance shows up as a gain error rather than as DNL. A dummy of the same size on the complementary bit takes back its channel charge (see "Trim DAC settling glitch from switch gate charge"). In the trimp string a bit at 0 shorts its segment, and in the trimn string a bit at 1 does, so trimp rises and trimn falls with the code.

At mid code the lower part of each string is 107.1 k of 171.8 k, which puts both outputs at 0.6235 VREFP1 = VCM. That is a ratio of one poly type, so the common mode stays on VCM at every corner, where the first version sat at 0.556 VDDA (0.905 V at ss_cold, 1.107 V at ff_hot) and doubled the calibration pair's gain at ff_hot. With one rheostat per side the string's total changes with the code, so the common mode drops at both ends of the range by the amount `cm_spread_mv` below. The two strings draw their current from VREFP1.

We first returned the strings to VREFN1, so that they would sit between two references centred on VCM. The rheostat then sat 0.36 to 0.58 V above ground, and at ss_cold the LVT switches of the low-order bits lost enough gate drive that the step from code 31 to 32 came out 11.4 mV against an average of 6.2 mV, 1.8 steps (a scratch run of the settling testbench). With the rheostat on VSSA the switches have their full gate drive.

The first DAC also had a 50 fF filter capacitor on each output behind 64 k arms. Together with the arms' own capacitance that gave a time constant of about 9 ns, and a 48 to 16 step was still 2.6 mV (0.47 step) short at the first vote at tt (a scratch run with comp1 as the load). The filter is gone, and the outputs now see about 40 k.

| Figure (`blk_trimdac`, schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Differential step (mV) | 9.51 | 9.55 | 9.47 |
| DNL, worst (steps) | +0.13 | +0.24 | +0.13 |
| INL (steps) | 0.80 | 0.80 | 0.79 |
| Common mode at mid code (V) | 0.900 | 0.901 | 0.900 |
| Common-mode spread over all codes (mV) | 39 | 40 | 39 |
| Current from VREFP1, worst code (uA) | 18.0 | 16.5 | 20.2 |
| Settling at the first vote, steps of up to 32 codes (steps) | 0.10 | 0.23 | 0.03 |
| Settling at the first vote, 47 to 0, 0 to 63 and 63 to 0 (steps) | 0.32 | 0.68 | 0.10 |

The search and the start of a calibration never move the code by more than 32, and every such step in the testbench (32 to 48, 32 to 16, 48 to 16, 16 to 48, the MSB transitions 31 to 32, 15 to 16, 47 to 48 and back, and 0 or 63 to 32) settles to less than a quarter step in the 40 ns before the first vote. The larger steps 47 to 0 and 0 to 63 do not at tt and ss_cold. Only TRIM_LOAD makes them, and comp1 is not trimmed after it.

Two figures miss what we aimed for. The INL of 0.8 step and the 40 mV common-mode drop at both ends come from the single rheostat a side, and they cost about a quarter of the step near codes 0 and 63, where the calibration pair's gain falls with its common mode. The current reaches 20.2 uA at ff_hot (low resistors), 1% over the 20 uA we allow the trim DAC. Lengthening every string resistor by 3% would fix the current without moving any ratio, but the runs below were made on the netlist as it is.

## Search testbench

`benches/trim.sp` runs the search as the sequencer does, on comp1 with its real neighbours: cdac1 with every bottom at VCM, the calibration switches closed, both bootstrapped switches open and resamp held in reset. The code lines, cal, samp and en1 come from bench sources through `drv` drivers, 1.5 ns after their clock edge, and clkbuf gates the comparator clock. Each step sets its code at R0 and fires comp1 at R4, R5 and R6, and a majority of ones clears the bit. The whole search is one transient, paused after each step's votes (ngspice `stop` and `resume`) while the control block sets the next code. We leave out the three idle cycles that the sequencer spends after the votes, because the DAC has settled from the votes by then.

After the search the testbench opens cal, closes the sampling switches and ramps the differential input through them while comp1 fires once a cycle. The number of ones places the threshold to within one firing's share of the span. Two ramps run, one at the final code and one 24 codes away:

| Figure | Meaning |
|---|---|
| `final_code` | code left by the search |
| `residual_steps` | threshold at the final code, in steps (row `trim_residual`, at most 1) |
| `step_mv` | trim step referred to comp1's input, from the two thresholds |
| `raw_offset_mv` | threshold at mid code (31.5), extrapolated from the final code with the measured step |
| `offset_per_half_range` | `raw_offset_mv` over 31.5 steps (row `trim_range_sigma`, sigma at most 0.25, so the range is at least 4 sigma) |

A ramp that never flips, or flips at once, sets both row figures to 99, so a search that ends out of reach fails instead of passing on a guessed step. The first ramp spans 1.5 steps either side of zero, so a search that is 1.5 steps off fails as well. With bit 3 stuck at 0 (a scratch copy of the testbench) the run printed `residual_steps = 99` and `offset_per_half_range = 99` (tt, no mismatch, final code 31 standing for 23).

## Results

Every figure below is from `signoff sim signoff/adc.toml trim --samples 8` at each corner, with resamp extracted and every other block schematic. The rows run 5 and 8 samples; we ran 8 for both.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Final codes, samples 1 to 8 | 6 27 30 20 32 29 29 33 | 3 27 29 20 32 30 29 33 | 35 48 28 27 25 35 28 27 |
| `residual_steps`, worst of 8 (row at most 1) | 0.95 | 0.95 | 1.09 (sample 8) |
| `step_mv`, mean of 8 (range) | 1.86 (1.47 to 1.97) | 1.85 (1.30 to 2.05) | 1.93 (1.72 to 2.13) |
| `raw_offset_mv`, sigma of 8 (extremes) | 13.7 (-37.4, +2.8) | 13.5 (-36.7, +3.2) | 14.1 (-12.7, +30.8) |
| `offset_per_half_range`, sigma of 8 (row at most 0.25) | 0.29 | 0.32 | 0.24 |
| CPU time for 8 samples | 9.8 min | 10.5 min | 10.1 min |

The mean referred step moves by -0.5% (ss_cold) and +3.4% (ff_hot) from its tt value, well inside the ±25% that the step must hold, where the first DAC went from 1.31 mV to 3.16 mV. Samples with a final code far from mid range measure a smaller step, because the step over codes near 0 and 63 is smaller (see the common-mode drop above).

Two rows are not met yet. `trim_range_sigma` misses at tt (0.29) and ss_cold (0.32): comp1's offset has a sigma of about 14 mV over these samples, with one sample at -37 mV, and the step shrinks towards the ends of the code (1.47 mV between codes 6 and 30 in tt sample 1, against about 1.9 mV around mid code). Either a flatter DAC (a second, complementary rheostat above each output, which holds the string's total and the common mode at every code) or a smaller comp1 offset would close it. `trim_residual` misses at ff_hot sample 8 (1.09 steps). The first ramp places the threshold only to 0.375 mV, about 0.2 step, and a search that ends correctly can leave up to one full step, so this sample may be a correct search read high. A first ramp with twice the firings would settle that.

## Verification

`blk_comp1` (schematic, no mismatch) gives comp1 with this DAC:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trim range referred to the input, codes 0 and 63 (mV) | ±55.0 | ±55.1 | ±54.8 |
| Mean trim step over all codes (mV) | 1.75 | 1.75 | 1.74 |
| Input noise while integrating, estimate from .noise (mV rms) | 0.82 | 0.70 | 0.92 |
| Delay for 1 mV (ns) | 0.71 | 1.29 | 0.53 |

The noise stays below the 1.6 mV rms that the redundancy budget allows comp1.

Not run: the whole-converter offset and staircase decks with this DAC, and with a clock that has breakpoints. About 50 s of CPU time a sample makes the trim testbench the longest block bench, and 8 samples at three corners cost about 30 CPU-minutes.
