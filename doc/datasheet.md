# Motnull datasheet

Motnull converts one differential baseband channel to 10 bits at 5 MS/s from a 100 MHz clock. A frame of 20 clock cycles samples the input for 40 ns, resolves five first-stage decisions, amplifies the residue by 4 for 90 ns and resolves six second-stage decisions in the following frame. After reset the converter trims its first comparator and measures its own offset, and from then on every output code is corrected by the stored offset.

Every figure states its source. The residue amplifier (resamp, with its bias and CMFB) and the second-stage comparator (comp2) are drawn, and every bench that contains them simulates their extracted netlists; the other blocks are schematics with estimated wire loads. The Python error model is not written yet. Figures that were not measured are marked so.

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

CAL_START acts on its rising edge, so a level held high calibrates once. If BIAS_OK falls, the sequencer holds DVALID low and both codes as they are, waits for the bias and then calibrates again. Codes forced by TRIM_LOAD, also before BIAS_OK, are kept through that, and conversion resumes without a search. In a power-up run with both supplies ramped over 1 us and RST_N released before BIAS_OK, the bias reported at 1.16 us (ss_cold) and 1.07 us (ff_hot), and the first DVALID came at 3.52 us with the input's ideal code (`make powerup`, no mismatch, resamp and comp2 extracted).

## Performance

"Extracted" means resamp and comp2 from their extracted layouts and the other blocks as schematics. Every figure below comes from the clean-clone CI run of this revision (`signoff run signoff/adc.toml`), unless its source says otherwise.

| Parameter | Condition | Value | Limit | Source |
|---|---|---|---|---|
| Staircase error, centres of codes 64 to 960 | tt, 1.8 V, 27 C | 0 LSB at all eight levels | ±1 LSB | extracted, `staircase` |
| Staircase error, worst level | ss_cold / ff_hot | +1 / -1 LSB | ±4 LSB | extracted, `staircase` |
| Analog supply power | tt, 5 MS/s, four frames of conversions | 0.905 mW | 3 mW | extracted, `staircase` |
| Analog supply power | ss_cold / ff_hot | 0.558 / 1.423 mW | (specified at tt) | extracted, `staircase` |
| Offset after calibration | tt, ss_cold, ff_hot, 5 mismatch samples each | -0.5 to +0.5 LSB (codes 511 and 512) | ±2 LSB | extracted, `offset` |
| Offset before calibration | same runs | +0.5 to +3.5 LSB | printed only | extracted, `offset` |
| Stored trim codes | same runs | 21 to 38 | 0 and 63 flag a part | extracted, `offset` |
| Output common mode at the end of amplify, converter | same runs | 1.7 to 24.6 mV (one sample above 20 mV, at ss_cold) | 20 mV, budget | extracted, `offset` |
| Residue amplifier loop phase margin | tt / ss_cold / ff_hot | 85.3 / 90.5 / 82.0 deg | ≥ 55 deg | extracted, `loop` |
| Common-mode loop phase margin | tt / ss_cold / ff_hot | 83.8 / 89.8 / 82.4 deg | ≥ 45 deg | extracted, `loop` |
| Residue settling error at the end of amplify | tt / ss_cold / ff_hot | 2.0e-6 / 3.3e-4 / 7.5e-7 FS2 | ≤ 1/256 FS2 | extracted, `settle` |
| Output common mode at the end of amplify | tt / ss_cold / ff_hot | 2.1 / 0.9 / 2.5 mV | ≤ 20 mV | extracted, `settle` |
| Bias start-up after a 1 us supply ramp | tt / ss_cold / ff_hot | 1.11 / 1.26 / 1.07 us | ≤ 5 us | extracted, `startup` |
| comp1 residual after the trim search, worst of 5 samples | tt / ss_cold / ff_hot | 0.74 / 1.08 / 0.69 steps | ≤ 1 step | extracted, `trim` (ss_cold and ff_hot from `signoff sim` of the same rows) |
| comp1 offset sigma over half the trim range, 8 samples | tt / ss_cold / ff_hot | 0.149 / 0.162 / 0.150 | ≤ 0.25 | same runs |
| SNDR at 2.4 MHz, -1 dBFS | worst corner | not measured, the error model is not written yet | ≥ 56 dB | model |
| DNL | every corner, mismatch | not measured, the error model is not written yet | ±0.75 LSB | model |

At ss_cold the staircase reads one code high at the bottom and one low at the top (65, 193, ..., 831, 959), and at ff_hot the reverse (63, 191, ..., 833, 961), because REF1 is set from the typical Cp1 and the full scale moves with the corner.

## Blocks

| Block | Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| resamp | DC gain over ±0.2 V into its loads | 67.5 dB | 66.3 dB | 67.0 dB | `signoff run signoff/resamp.toml`, extracted |
| resamp | current with bias | 461 uA | 309 uA | 664 uA | `startup`, extracted |
| resamp | GBW (feedback factor at crossover) | 93.3 MHz | 71.7 MHz | 126.4 MHz | `loop`, extracted |
| resamp | output common mode at the end of amplify | 2.1 mV | 0.9 mV | 2.5 mV | `settle`, extracted |
| resamp | output common mode, 3 mismatch samples | not run | 4.8, 12.9, 4.9 mV | not run | `settle`, extracted |
| comp1 | input noise, estimate from .noise | 0.61 mV rms | 0.51 mV rms | 0.67 mV rms | `blk_comp1`, schematic |
| comp1 | trim range referred to the input | ±58.0 mV | ±65.9 mV | ±56.3 mV | `blk_comp1`, schematic |
| comp1 | trim step referred to the input | 1.84 mV | 2.09 mV | 1.79 mV | `blk_comp1`, schematic |
| comp1 | offset sigma, 8 mismatch samples | 8.2 mV | 8.9 mV | 8.0 mV | `trim`, schematic comp1 |
| comp1 | decision time at 1 mV | 0.65 ns | 1.09 ns | 0.49 ns | `blk_comp1`, schematic |
| comp2 | decision time at 0.5 mV, worse sign | 0.75 ns | 1.22 ns | decides -0.5 mV wrongly; 0.57 ns at 0.7 mV | `decision`, extracted |
| comp2 | input noise, estimate from .noise | 0.58 mV rms | 0.47 mV rms | 0.69 mV rms | `blk_comp2`, schematic (before the layout) |
| trimdac | current from VREFP1, worst code | 16.3 uA | 14.9 uA | 18.3 uA | `blk_trimdac`, schematic |
| trimdac | common mode over all codes | 0.901 V ± 0.4 mV | 0.900 V ± 0.5 mV | 0.901 V ± 0.4 mV | `blk_trimdac`, schematic |
| bootsw | THD, 2.42 MHz, 1.6 Vpp, on the stage-1 array | -84.7 dBc | -75.8 dBc | -86.7 dBc | `stress`, schematic |
| bootsw | on-resistance at mid-scale | 66.2 ohm | 69.9 ohm | 71.9 ohm | `stress`, schematic |
| bootsw | highest voltage across two terminals | 1.832 V | 1.885 V | 2.004 V (limit 1.98 V, open) | `stress`, schematic |
| bootsw | largest junction forward bias | 0.192 V | 0.180 V | 0.216 V | `stress`, schematic |

The comparator noise figures are estimates from a .noise analysis of the comparator frozen in its evaluation phase, because ngspice has no periodic noise analysis and its devices are silent in transient. The extracted comp2 has a systematic offset of 0.5 to 0.7 mV at the fast corners, which the offset calibration removes with the amplifier's.

## Layout

| Block | Area | Run |
|---|---|---|
| resamp | 99.0 × 99.5 um, 9846 um² | `signoff run signoff/resamp.toml`, DRC and LVS clean |
| comp2 | 18.7 × 20.8 um, 388 um² | `signoff run signoff/comp2.toml`, DRC and LVS clean |

![resamp](img/resamp_layout.png)

![comp2](img/comp2_layout.png)

Both are drawn by Magic Tcl scripts from the kit's device generators (`layout/`), with common-centroid input pairs and dummies, mirrored differential paths and every probed net labelled.

## Screening

A tester reads STATUS and TRIM_FLAG after calibration. A part whose trim code is 0 or 63, or whose OFFSET is -32 or +31, has used up a calibration range and raises TRIM_FLAG; such a part is rejected. TRIM_LOAD with TRIM_IN forces both codes, which lets a tester repeat a measurement with known codes.
