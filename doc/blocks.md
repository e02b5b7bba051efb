# Blocks, ports and sequencer timing

Every analog block is one subcircuit in `circuits/NAME.spice`. Supplies are `vdda` and `vssa` in every block. A switch control `x` always comes with its complement `x_b`, both at VDDA levels from a `drv` cell, and `x` high means the switch conducts.

## Signal levels

| Net | Level |
|---|---|
| VCM | 0.9 V, the common mode of input, stage-1 top plates, OTA inputs and outputs, stage-2 top plates |
| VREFP1, VREFN1 | VCM ± REF1/2, REF1 about 1.09 V (0.355 V and 1.445 V) |
| VREFP2, VREFN2 | VCM ± REF1/8 (about 0.764 V and 1.036 V) |
| INP, INN | VCM ± 0.4 V each, 1.6 Vpp differential full scale |

A switch whose terminals sit between 0.7 V and 1.1 V is a transmission gate of `nfet_01v8_lvt` and `pfet_01v8_lvt`, sized at ss_cold (1.62 V, -40 C). Switches to VREFP1 can be PMOS alone and switches to VREFN1 NMOS alone.

## Ports

| Cell | Ports, in order |
|---|---|
| bootsw | `in out on on_b vdda vssa` |
| calsw | `topp topn vcm on on_b vdda vssa` |
| cdac1 | `topp topn outp outn vrefp vrefn vcm up1 up1_b .. up5 up5_b dn1 dn1_b .. dn5 dn5_b mid1 mid1_b .. mid5 mid5_b cfa cfa_b cfv cfv_b vdda vssa` |
| comp1 | `inp inn trimp trimn clk out out_b vdda vssa` |
| trimdac | `b5 b5_b b4 b4_b b3 b3_b b2 b2_b b1 b1_b b0 b0_b trimp trimn vref vssa`, `vref` is VREFP1 |
| resamp | `topp topn outp outn vcm amp amp_b rstin rstin_b rst rst_b bias_ok vdda vssa` |
| cdac2 | `topp topn inp inn vrefp vrefn vcm top top_b trk trk_b up1 up1_b .. up5 up5_b dn1 dn1_b .. dn5 dn5_b mid1 mid1_b .. mid5 mid5_b rest rest_b cal cal_b calmid calmid_b vdda vssa` |
| comp2 | `inp inn clk out out_b vdda vssa` |
| drv | `in out out_b vdda vssa`, parameter `wn` (output stage NMOS width, um) |
| clkbuf | `clk_in clk en1 en2 clk1 clk2 vdda vssa` |
| motnull_adc | `vdda vssa vddd vssd inp inn vrefp1 vrefn1 vrefp2 vrefn2 vcm clk rst_n cal_start trim_load trim_in11 .. trim_in0 dout9 .. dout0 dvalid status11 .. status0 trim_flag` |

Group 1 is the 48-unit group and group 5 the 3-unit group in both arrays. In cdac1 and cdac2, `upK` takes the P-side bottoms of group K to `vrefp` and the N-side bottoms to `vrefn`, `dnK` does the opposite, and `midK` holds both at `vcm`. A decision of 1 always switches its group with `dn`, because both comparators output 1 when their P top plate is higher.

Sign conventions that the top level relies on:
- The OTA in resamp has `outp - outn = +A (topp - topn)`. The P-side Cf of cdac1 therefore connects to `outn`, which makes the loop negative, and `outp - outn = +4 (Vin - Vdac)` at the end of amplify.
- cdac2 samples on its bottom plates and inverts, so its `inp` (P-side bottoms) is wired to the OTA's `outn`. The P top plate of cdac2 then rises with a positive residue, and `cal` (three P-side units to `vrefp`) raises the stage-2 code by half an LSB2.
- comp1 `out` is high when `inp + (trimp - trimn)/4 > inn`, roughly, so a higher trim code pushes its output towards 1.
- The trim DAC gives `trimp - trimn = (code - 31.5) x step`, step about 8.4 mV, code = {b5..b0}, centred on VCM at every code.
- `clk` of a comparator high means evaluate, low means reset. The SR latch holds the decision while the comparator resets.
- `bias_ok` is a VDDA-level logic output, high once the bias current passes 80% of its design value.

## Sequencer outputs and the d_cosim vectors

The sequencer runs in d_cosim through Verilator. Its cosimulation wrapper `motnull_cosim` has one input port `in_vec[18:0]` and three output ports `out_a[24:0]`, `out_b[24:0]` and `out_c[24:0]`, declared in that order, because the ngspice shim handles at most 31 bits a port. d_cosim lists pins most significant bit first, so pin n of the lists below is `in_vec[18-n]`, and output n is `out_a[24-n]`, `out_b[49-n]` or `out_c[74-n]`.

Inputs: 0 clk, 1 rst_n, 2 comp1, 3 comp2, 4 bias_ok, 5 cal_start, 6 trim_load, 7 to 18 trim_in[11:0] (msb first).

Outputs: 0 samp, 1 cal, 2 to 6 s1_up[1:5], 7 to 11 s1_dn[1:5], 12 to 16 s1_mid[1:5], 17 cf_amp, 18 cf_vcm, 19 en1, 20 amp, 21 rstin, 22 rst, 23 s2_top, 24 s2_trk, 25 to 29 s2_up[1:5], 30 to 34 s2_dn[1:5], 35 to 39 s2_mid[1:5], 40 s2_rest, 41 s2_cal, 42 s2_calmid, 43 en2, 44 to 49 trim[5:0], 50 to 59 dout[9:0], 60 dvalid, 61 to 72 status[11:0], 73 trim_flag, 74 spare (0).

d_cosim's output delay is `seq_delay` (2.5 ns, set in `benches/converter.inc`), and the comparator inputs pass an adc_bridge with 1.5 ns rise and fall delay. Both stand for the routed sequencer's clock tree, flops and buffers. The flow reads the same `seq_delay` for its output constraints, so every whole-converter deck sees the budget that the routed block is timed against.

## Frame timing

A frame is 20 cycles of 10 ns. Rn is the rising edge that starts cycle n and Fn the falling edge 5 ns later. Every output changes at an edge (plus the output delay) and holds until its next listed change.

| Output | Normal conversion frame |
|---|---|
| samp | 1 from R0 to R4 |
| cal | 0 |
| s1_midK | 1, except from F(4+K) to F19 |
| s1_upK, s1_dnK | from F(4+K) to F19, `dn` if comp1 decided 1 at R(4+K), else `up` |
| en1 | 1 from F4 to F9 (comp1 fires at R5 to R9) |
| rstin | 1, except from F9 to F19 |
| amp, cf_amp | 1 from R10 to F19 |
| cf_vcm | not cf_amp |
| rst | 1, except from R10 to F19 |
| s2_top | 1 from F5 to R19 |
| s2_trk | 1 from R10 to F19 |
| s2_midK | 1, except from R10 to F19 and from F(K-1) to F5 |
| s2_upK, s2_dnK | from F(K-1) to F5, by comp2's decision at R(K-1) |
| s2_rest | 1, except from R10 to F19 |
| s2_calmid | as s2_rest in a normal frame |
| en2 | 1 from F19 to F5 (comp2 fires at R0 to R5) |

Stage 2 resolves in cycles 0 to 5 the residue that was amplified in the previous frame. Decision 6 at R5 is not applied. DOUT = clamp(32 D1 + D2 - 16 - OFFSET, 0, 1023) is registered at R6 and DVALID is high for cycle 6.

## Calibration

After RST_N rises the sequencer waits for BIAS_OK (two-flop synchroniser), runs two idle frames, trims comp1, and then runs the offset conversions.

- While RST_N is low: rst, rstin, cal, every mid, cf_vcm, s2_top, s2_rest and s2_calmid are 1, everything else 0, trim = 32.
- Idle frames and trim search: cal = 1 in place of samp, every stage-1 group at mid.
- Trim search: binary search from the MSB. Each step sets the trial code, waits 4 cycles, fires comp1 TRIM_VOTES = 3 times (en1 high), and keeps the bit when the majority is 0.
- Offset conversions: five frames with cal in place of samp and every stage-1 group held at mid (D1 forced to 16, no comp1 decision), and with s2_cal in place of s2_calmid from F19 to F5. The four stage-2 codes of these residues give OFFSET = round(mean(D2 - 32)), stored as a signed 6-bit code.
