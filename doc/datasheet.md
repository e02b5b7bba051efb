# Motnull datasheet

Motnull converts one differential baseband channel to 10 bits at 5 MS/s from a 100 MHz clock. A frame of 20 clock cycles samples the input for 40 ns, resolves five first-stage decisions, amplifies the residue by 4 for 90 ns and resolves six second-stage decisions in the following frame. After reset the converter trims its first comparator and measures its own offset, and from then on every output code is corrected by the stored offset.

Every figure states its source. The residue amplifier (resamp, with its bias and CMFB) and the second-stage comparator (comp2) are drawn, and every bench that contains them simulates their extracted netlists; the other blocks are schematics with estimated wire loads. Linearity and SNDR come from the Python error model, whose parameters are simulated at the same corner and mismatch sample from the same blocks. Figures that were not measured are marked so.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| VDDD, VSSD | supply | sequencer supply, same range |
| INP, INN | in | differential input, 1.6 Vpp full scale, common mode 0.9 V |
| VREFP1, VREFN1 | in | stage-1 reference, 0.9 V ± REF1/2, REF1 = 1.088 V; VREFP1 also feeds the trim DAC, at most 18.3 uA |
| VREFP2, VREFN2 | in | stage-2 reference, 0.9 V ± REF2/2, REF2 = REF1/4 |
| VCM | in | 0.9 V |
| CLK | in | 100 MHz |
| RST_N | in | asynchronous reset, low for at least 6 us after VDDA reaches 1.62 V |
| CAL_START | in | a rising edge in normal conversion reruns calibration from the next frame boundary; high for at least 2 cycles |
| TRIM_LOAD, TRIM_IN[11:0] | in | force {trim, OFFSET} at the next frame boundary, calibration skipped |
| DOUT[9:0], DVALID | out | output code and its strobe (high for one cycle) |
| STATUS[11:0] | out | {comp1 trim, OFFSET} as stored |
| TRIM_FLAG | out | high when the trim code is 0 or 63, or OFFSET is -32 or +31 |

The reference pins are decoupled on chip by 20 pF each. The references and VCM were simulated through 10 ohm and 2 nH each.

## Operation

DOUT = clamp(32·D1 + D2 - 16 - OFFSET, 0, 1023). A sample taken at rising edge 4 of a frame appears on DOUT at rising edge 6 of the next frame, 22 cycles later, with DVALID high for that cycle.

After RST_N rises the sequencer waits for BIAS_OK from the bias generator, runs two idle frames, trims comp1 by a binary search over three frames, and converts VCM five times to measure OFFSET. Conversion starts 11 frames (2.2 us) after the first rising clock edge that follows RST_N when BIAS_OK is already high. A shorted input then reads 511 or 512, and the offset is the mean code less 511.5.

CAL_START acts on its rising edge, so a level held high calibrates once. If BIAS_OK falls, the sequencer holds DVALID low and both codes as they are, waits for the bias and then calibrates again. Codes forced by TRIM_LOAD, also before BIAS_OK, are kept through that, and conversion resumes without a search. In a power-up run with both supplies ramped over 1 us and RST_N released before BIAS_OK, the bias reported at 1.65 us (ss_cold) and 1.13 us (ff_hot), and the first DVALID came at 4.12 us and 3.52 us with the input's ideal code (`make powerup`, no mismatch, resamp and comp2 extracted).

## Performance

"Extracted" means resamp and comp2 from their extracted layouts and the other blocks as schematics. Every figure below comes from the clean-clone CI run of commit 9f7cc1f (`.ci/run` with an empty HOME, which runs `signoff run signoff/adc.toml`; later commits change documents, plots and the pending list only), unless its source says otherwise. The plots are drawn from the same run's folders.

| Parameter | Condition | Value | Limit | Source |
|---|---|---|---|---|
| Staircase error, centres of codes 64 to 960 | tt, 1.8 V, 27 C | 0 LSB at all eight levels | ±1 LSB | extracted, `staircase` |
| Staircase error, worst level | ss_cold / ff_hot | +1 / -1 LSB | ±4 LSB | extracted, `staircase` |
| Analog supply power | tt, 5 MS/s, four frames of conversions | 0.735 mW | 3 mW | extracted, `staircase` |
| Analog supply power | ss_cold / ff_hot | 0.449 / 1.162 mW | (specified at tt) | extracted, `staircase` |
| Offset after calibration | tt, ss_cold, ff_hot, 5 mismatch samples each | -0.5 to +0.5 LSB (codes 511 and 512) | ±2 LSB | extracted, `offset` |
| Offset before calibration | same runs | -1.5 to +0.5 LSB | printed only | extracted, `offset` |
| Stored trim codes | same runs | 21 to 38 | 0 and 63 flag a part | extracted, `offset` |
| Output common mode at the end of amplify, converter | same runs | -7.2 to +10.3 mV | 20 mV budget; no row judges it under mismatch (open in the pending list) | extracted, `offset` |
| Residue amplifier loop phase margin | tt / ss_cold / ff_hot | 80.9 / 87.0 / 75.9 deg | ≥ 55 deg | extracted, `loop` |
| Common-mode loop phase margin | tt / ss_cold / ff_hot | 85.1 / 89.9 / 83.9 deg | ≥ 45 deg | extracted, `loop` |
| Residue settling error at the end of amplify | tt / ss_cold / ff_hot | 1.5e-6 / 3.0e-4 / 1.3e-6 FS2 | ≤ 1/256 FS2 | extracted, `settle` |
| Output common mode at the end of amplify | tt / ss_cold / ff_hot, no mismatch | 2.1 / 0.7 / 2.8 mV | ≤ 20 mV | extracted, `settle` |
| Bias start-up after a 1 us supply ramp | tt / ss_cold / ff_hot | 1.33 / 1.71 / 1.15 us | ≤ 5 us | extracted, `startup` |
| comp1 residual after the trim search, worst of 5 samples | tt / ss_cold / ff_hot | 0.92 / 0.69 / 1.41 steps (open at ff_hot) | ≤ 1 step | extracted, `trim` |
| comp1 offset sigma over half the trim range, 8 samples | tt / ss_cold / ff_hot | 0.117 / 0.120 / 0.117 | ≤ 0.25 | same runs |
| SNDR at 2.4 MHz, -1 dBFS | tt / ss_cold / ff_hot, no mismatch | 60.51 / 60.56 / 60.26 dB | ≥ 56 dB (stretch 58) | model, `model` |
| SNDR at 2.4 MHz, -1 dBFS | each corner's process at 1.62 V, 85 C, no mismatch | 60.37 / 60.40 / 60.33 dB (tt / ss / ff) | ≥ 56 dB | model, `model` |
| SNDR at 2.4 MHz, -1 dBFS | tt, 10 mismatch samples | 60.29 to 60.48 dB | ≥ 56 dB | model, `model` |
| DNL, codes 1 to 1022 | tt / ss_cold / ff_hot, 10 mismatch samples each | -0.20 to +0.07 / -0.23 to +0.03 / -0.20 to +0.07 LSB | ±0.75 LSB | model, `model` |
| DNL, codes 1 to 1022 | each corner's process at 1.62 V, 85 C, 10 mismatch samples each | -0.21 to +0.05 / -0.21 to +0.05 / -0.24 to +0.04 LSB (tt / ss / ff) | ±0.75 LSB | model, `model` |
| INL, end-point | tt / ss_cold / ff_hot, 10 mismatch samples each | -0.14 to +0.14 / -0.16 to +0.16 / -0.14 to +0.14 LSB | none | model, `model` |
| INL, end-point | each corner's process at 1.62 V, 85 C, same runs as DNL | -0.15 to +0.15 / -0.14 to +0.15 / -0.17 to +0.17 LSB (tt / ss / ff) | none | model, `model` |
| Offset after calibration, model less transistors | tt / ss_cold / ff_hot, no mismatch | -0.75 / -0.75 / -0.75 LSB (model -0.25 / -0.25 / -0.25, transistors +0.50 / +0.50 / +0.50) | ±1 LSB | `agree` (model and the offset deck, extracted) |
| SNDR of the whole converter, 2.38 MHz at -1 dBFS, 128 conversions | tt, no mismatch | 60.30 dB, SFDR 70.7 dB (revision before the 2.5 ns budget) | none (the row is the model's) | extracted, `make sine` |

At ss_cold the staircase reads one code high at the bottom and one low at the top (65, 193, ..., 831, 959), and at ff_hot the reverse (63, 191, ..., 833, 961), because REF1 is set from the typical Cp1 and the full scale moves with the corner.

![Staircase](img/staircase.png)

![Loop gain](img/loop_gain.png)

![Settling](img/settling.png)

The plots are drawn by `make plots` (`tools/plots.py`) from the run folders of that CI run.

## Error model

Records that are too long for a transistor run (a 8192-point spectrum, DNL over every code, ten mismatch samples a corner) come from the Python error model in `model/`. It converts the way the sequencer does, decision by decision, and places every error where it arises: kT/C of both stages, each unit capacitor of both arrays as simulated under the run's mismatch sample, Cp1 and Cp2, the residue amplifier's gain over its output swing, its offset at its input carried to stage 2 by 1/β, its settling error and noise, both comparators' offsets and noise (comp1 after the trim search as the sequencer runs it), and the bootstrapped switch's harmonics at the test frequency. Its parameters come from three block simulations that the `model` bench runs at the same corner through the sign-off header and netlist, with resamp and comp2 extracted. Comparator and amplifier noise are estimates from .noise, because ngspice has no periodic noise analysis, and every figure that uses them says so.

Parameters at the three corners (`model` bench, no mismatch, resamp and comp2 extracted, CI run):

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Stage-1 unit capacitor (4 um) | 34.45 fF | 40.18 fF | 29.27 fF |
| Stage-2 unit capacitor (1.5 um) | 5.445 fF | 6.790 fF | 4.304 fF |
| Cp1, a side | 92.0 fF | 92.1 fF | 89.6 fF |
| Cp2, a side | 30.0 fF | 30.2 fF | 29.9 fF |
| Residue amplifier gain, least over ±0.2 V | 64.7 dB | 63.3 dB | 64.9 dB |
| Settling error at R19, largest | 0.4 uV | 119.1 uV | 0.1 uV |
| Amplifier output noise, estimate | 251 uV rms | 237 uV rms | 303 uV rms |
| comp1 noise, estimate | 0.59 mV rms | 0.49 mV rms | 0.66 mV rms |
| comp1 trim step | 1.86 mV | 1.80 mV | 1.84 mV |
| comp2 noise, estimate | 0.52 mV rms | 0.41 mV rms | 0.62 mV rms |
| Sampler THD, held samples, 2.27 MHz | -89.4 dBc | -80.1 dBc | -86.7 dBc |
| CPU time of the block simulations | 291 s | 312 s | 308 s |

The gain is the large-signal gain that the model's charge equation needs to return the simulated residues, with Cp1 measured in the hold state. It reads 3.5 to 6.4 dB below the gain from the OTA's own input nodes (69.6 / 66.8 / 71.3 dB), because capacitance between a top plate and an OTA output counts in the first figure. Cp1 with the extracted resamp is 92 fF at tt, against the 87 fF from which REF1 was set; the difference moves the full scale by 0.1%.

![Model spectrum](img/model_spectrum.png)

![Model DNL and INL](img/model_linearity.png)

The model's offset after calibration and the whole converter's, both by the offset bench's definition (mean of four codes of a shorted input, less 511.5), for mismatch samples 1 to 5 at each corner (CI run: `model` and `offset` benches; the two benches draw their mismatch in different netlists, so the samples are compared as distributions):

| Corner | model | transistors, extracted |
|---|---|---|
| tt | +0.50, -0.50, +0.50, +0.50, +0.25 | +0.50, 0.00, -0.50, +0.50, +0.50 |
| ss_cold | +0.50, -0.25, +0.50, +0.50, 0.00 | +0.50, +0.50, -0.50, +0.50, +0.50 |
| ff_hot | +0.50, -0.50, +0.50, +0.50, +0.25 | +0.25, -0.50, -0.50, +0.50, +0.50 |

![Offset distributions](img/offset_distribution.png)

The whole converter was also run on a coherent sine (`make sine`: tt, no mismatch, resamp and comp2 extracted, 128 conversions, 61 cycles at 2.3828 MHz, -1 dBFS). On the revision before the routed sequencer's changes (`seq_delay` 1.5 ns and the previous RTL) it gave SNDR 60.30 dB, SFDR 70.7 dB and ENOB 9.72, with a fundamental of 456.1 codes, in 91 CPU-minutes. The model gives 60.51 dB at tt with the current residue amplifier; the sine run was made before its bias change and has not been repeated. The model leaves out the switches' charge injection, comparator kickback and reference settling.

Without mismatch the transistors read 0.75 LSB higher than the model at every corner (`agree`: model -0.25 LSB, transistors +0.50 LSB). Over samples 1 to 5 both stay within ±0.5 LSB, and their means differ by 0.2 LSB at most. The cause of the difference without mismatch was not traced. The model has no charge injection of the bootstrapped and calibration switches, which calibration does not see either.

A model run took 108 to 168 CPU-seconds in the clean-clone CI run of 409d922, almost all of it in ngspice (242 to 329 in the run of 9f7cc1f, on a slower machine), against the 1.5 CPU-minutes of the Motnull architecture's CI budget, which is open in the pending list.

## Blocks

| Block | Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| resamp | DC gain over ±0.2 V into its loads | 69.7 dB | 66.8 dB | 71.3 dB | `signoff run signoff/resamp.toml`, extracted |
| resamp | same, at 1.62 V and 85 C with the corner's process | 67.3 dB | 67.8 dB | 65.4 dB | `signoff sim signoff/resamp.toml gain --at vdd=1.62 --at temp=85`, extracted |
| resamp | current with bias | 367 uA | 242 uA | 534 uA | `startup`, extracted |
| resamp | GBW (feedback factor at crossover) | 91.8 MHz | 69.1 MHz | 125.3 MHz | `loop`, extracted |
| resamp | output common mode at the end of amplify, no mismatch (judged by `amp_output_cm`) | 2.1 mV | 0.7 mV | 2.8 mV | `settle`, extracted |
| resamp | output common mode, 3 mismatch samples (no row judges these; the 20 mV budget is not shown over mismatch and stays open in the pending list) | not run | 3.5, 1.9, 17.9 mV | not run | `settle` with three samples at ss_cold (a configuration outside CI), extracted |
| comp1 | input noise, estimate from .noise | 0.61 mV rms | 0.51 mV rms | 0.67 mV rms | `blk_comp1`, schematic |
| comp1 | trim range referred to the input | ±58.0 mV | ±65.9 mV | ±56.3 mV | `blk_comp1`, schematic |
| comp1 | trim step referred to the input | 1.84 mV | 2.09 mV | 1.79 mV | `blk_comp1`, schematic |
| comp1 | offset sigma, 8 mismatch samples | 6.7 mV | 6.8 mV | 6.5 mV | `trim`, schematic comp1 |
| comp1 | decision time at 1 mV | 0.65 ns | 1.09 ns | 0.49 ns | `blk_comp1`, schematic |
| comp2 | decision time at 0.5 mV, worse sign | 0.75 ns | 1.22 ns | decides -0.5 mV wrongly; 0.57 ns at 0.7 mV | `decision`, extracted |
| comp2 | input noise, estimate from .noise | 0.58 mV rms | 0.47 mV rms | 0.69 mV rms | `blk_comp2`, schematic (before the layout) |
| trimdac | current from VREFP1, worst code | 16.3 uA | 14.9 uA | 18.3 uA | `blk_trimdac`, schematic |
| trimdac | common mode over all codes | 0.901 V ± 0.4 mV | 0.900 V ± 0.5 mV | 0.901 V ± 0.4 mV | `blk_trimdac`, schematic |
| bootsw | THD, 2.42 MHz, 1.6 Vpp, on the stage-1 array | -84.5 dBc | -76.3 dBc | -85.7 dBc | `stress`, schematic |
| bootsw | on-resistance at mid-scale | 66.2 ohm | 70.0 ohm | 71.9 ohm | `stress`, schematic |
| bootsw | highest voltage across two terminals | 1.832 V | 1.886 V | 2.004 V (limit 1.98 V, open) | `stress`, schematic |
| bootsw | largest junction forward bias | 0.192 V | 0.180 V | 0.216 V | `stress`, schematic |

The comparator noise figures are estimates from a .noise analysis of the comparator frozen in its evaluation phase, because ngspice has no periodic noise analysis and its devices are silent in transient. The extracted comp2 has a systematic offset of 0.5 to 0.7 mV at the fast corners, which the offset calibration removes with the amplifier's.

## Layout

| Block | Area | Run |
|---|---|---|
| resamp | 99.0 × 129.3 um, 12817 um² | `signoff run signoff/resamp.toml`, DRC and LVS clean |
| comp2 | 18.7 × 20.8 um, 388 um² | `signoff run signoff/comp2.toml`, DRC and LVS clean |

![resamp](img/resamp_layout.png)

![comp2](img/comp2_layout.png)

Both are drawn by Magic Tcl scripts from the kit's device generators (`layout/`), with common-centroid input pairs and dummies, mirrored differential paths and every probed net labelled.

## Routed sequencer

The sequencer goes through the stock OpenROAD flow on sky130hd (`make flow`, `flow/`). It is timed with one Liberty loaded at a time, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with a 5% derate, a 100 MHz clock on both edges, comparator decisions arriving 1.5 ns after the rising edge, and every output due `seq_delay` = 2.5 ns after the edge that launched it, clock tree included. The whole-converter decks apply the same 2.5 ns at the d_cosim boundary.

| Figure | Slow | Fast | Run |
|---|---|---|---|
| Worst setup slack | +0.163 ns | +1.621 ns | `flow` |
| Worst hold slack | +0.638 ns | +0.192 ns | `flow` |
| Latest output after its clock edge | 2.337 ns | 0.879 ns | `flow` |
| Routing DRC and antenna violations | 0 and 0 | | `flow` |
| Core area, standard cells | 24605 um², 915 cells (fill, tap and decap left out) | | `flow` |

## Screening

A tester reads STATUS and TRIM_FLAG after calibration. A part whose trim code is 0 or 63, or whose OFFSET is -32 or +31, has used up a calibration range and raises TRIM_FLAG; such a part is rejected. TRIM_LOAD with TRIM_IN forces both codes, which lets a tester repeat a measurement with known codes.
