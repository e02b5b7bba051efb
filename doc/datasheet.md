# Motnull datasheet

Motnull converts one differential baseband channel to 10 bits at 5 MS/s from a 100 MHz clock. A frame of 20 clock cycles samples the input for 40 ns, resolves five first-stage decisions, amplifies the residue by 4 for 90 ns and resolves six second-stage decisions in the following frame. After reset the converter trims its first comparator and measures its own offset, and from then on every output code is corrected by the stored offset.

Every figure states its source: the schematic netlists (no block is drawn yet), the Python error model (not written yet), or an extracted layout (none yet). Figures that were not measured are marked so.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| VDDD, VSSD | supply | sequencer supply, same range |
| INP, INN | in | differential input, 1.6 Vpp full scale, common mode 0.9 V |
| VREFP1, VREFN1 | in | stage-1 reference, 0.9 V ± REF1/2, REF1 = 1.087 V |
| VREFP2, VREFN2 | in | stage-2 reference, 0.9 V ± REF2/2, REF2 = REF1/4 |
| VCM | in | 0.9 V |
| CLK | in | 100 MHz |
| RST_N | in | asynchronous reset, low for at least 6 us after VDDA reaches 1.62 V |
| CAL_START | in | reruns calibration at the next frame boundary, held high for at least 2 cycles |
| TRIM_LOAD, TRIM_IN[11:0] | in | force {trim, OFFSET} at the next frame boundary, calibration skipped |
| DOUT[9:0], DVALID | out | output code and its strobe (high for one cycle) |
| STATUS[11:0] | out | {comp1 trim, OFFSET} as stored |
| TRIM_FLAG | out | high when the trim code is 0 or 63, or OFFSET is -32 or +31 |

The reference pins are decoupled on chip by 20 pF each. The references and VCM were simulated through 10 ohm and 2 nH each.

## Operation

DOUT = clamp(32·D1 + D2 - 16 - OFFSET, 0, 1023). A sample taken at rising edge 4 of a frame appears on DOUT at rising edge 6 of the next frame, 22 cycles later, with DVALID high for that cycle.

After RST_N rises the sequencer waits for BIAS_OK from the bias generator, runs two idle frames, trims comp1 by a binary search over three frames, and converts VCM five times to measure OFFSET. Conversion starts 11 frames (2.2 us) after the first rising clock edge that follows RST_N when BIAS_OK is already high. A shorted input then reads 511 or 512, and the offset is the mean code less 511.5.

## Performance

| Parameter | Condition | Value | Limit | Source |
|---|---|---|---|---|
| Staircase error, centres of codes 64 to 960 | tt, 1.8 V, 27 C | 0 LSB at all eight levels | ±1 LSB | schematic, `staircase` |
| Staircase error, worst level | ss_cold / ff_hot | +1 / -1 LSB | ±4 LSB | schematic, `staircase` |
| Analog supply power | tt, 5 MS/s, four frames of conversions | 0.79 mW | 3 mW | schematic, `staircase` |
| Analog supply power | ss_cold / ff_hot | 0.49 / 1.23 mW | (specified at tt) | schematic, `staircase` |
| Offset after calibration | tt, ss_cold, ff_hot, 5 mismatch samples each | -0.5 to +0.5 LSB (codes 511 and 512) | ±2 LSB | schematic, `offset` |
| Offset before calibration | same runs | -1.5 to +3.5 LSB | printed only | schematic, `offset` |
| Residue amplifier loop phase margin | tt / ss_cold / ff_hot | 85.9 / 91.7 / 82.5 deg | ≥ 55 deg | schematic, `loop` |
| Common-mode loop phase margin | tt / ss_cold / ff_hot | 87.7 / 96.6 / 86.8 deg | ≥ 45 deg | schematic, `loop` |
| Residue settling error at the end of amplify | tt / ss_cold / ff_hot | 1.5e-6 / 5.2e-4 / 1e-6 FS2 | ≤ 1/256 FS2 | schematic, `settle` |
| Bias start-up after a 1 us supply ramp | tt / ss_cold / ff_hot | 1.18 / 1.31 / 1.00 us | ≤ 5 us | schematic, `startup` |
| SNDR at 2.4 MHz, -1 dBFS | worst corner | not measured, the error model is not written yet | ≥ 56 dB | model |
| DNL | every corner, mismatch | not measured, the error model is not written yet | ±0.75 LSB | model |

The loop, settle and start-up figures were run by `signoff sim` at tt and by scratch copies of the same decks at ss_cold and ff_hot. At ss_cold the staircase reads one code high at the bottom and one low at the top (65, 193, ..., 831, 959), and at ff_hot the reverse, because REF1 is set from the typical Cp1 and the full scale moves with the corner.

## Blocks

| Block | Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| resamp | current with bias | 390 uA | 265 uA | 557 uA | `loop` operating point |
| resamp | DC gain in the loop | 68.1 dB | 66.5 dB | 67.9 dB | `loop` |
| comp1 | input noise, estimate from .noise | 0.93 mV rms | 0.69 mV rms | 1.11 mV rms | `blk_comp1` |
| comp1 | trim range referred to the input | ±73.5 mV | ±41.2 mV | ±99.4 mV | `blk_comp1` |
| comp1 | trim step referred to the input | 2.33 mV | 1.31 mV | 3.16 mV | `blk_comp1` |
| comp1 | decision time at 1 mV | 0.68 ns | 1.28 ns | 0.50 ns | `blk_comp1` |
| comp2 | input noise, estimate from .noise | 0.58 mV rms | 0.47 mV rms | 0.69 mV rms | `blk_comp2` |
| comp2 | decision time at 0.5 mV | 0.71 ns | 1.13 ns | 0.55 ns | `blk_comp2` |
| trimdac | supply current | 14.1 uA | 11.6 uA | 17.4 uA | `blk_trimdac` |
| bootsw | THD, 2.42 MHz, 1.6 Vpp | -87.1 dBc | -100.3 dBc | -86.2 dBc | `blk_bootsw` |
| bootsw | on-resistance over 0.5 to 1.3 V | 73 to 81 ohm | 75 to 88 ohm | 78 to 83 ohm | `blk_bootsw` |

The comparator noise figures are estimates from a .noise analysis of the comparator frozen in its evaluation phase, because ngspice has no periodic noise analysis and its devices are silent in transient. No mismatch run of the comparators alone has been made.

## Screening

A tester reads STATUS and TRIM_FLAG after calibration. A part whose trim code is 0 or 63, or whose OFFSET is -32 or +31, has used up a calibration range and raises TRIM_FLAG; such a part is rejected. TRIM_LOAD with TRIM_IN forces both codes, which lets a tester repeat a measurement with known codes.
