# Motnull

Motnull is a 10-bit, 5 MS/s two-stage pipelined-SAR ADC on SKY130 (sky130A, 1.8 V devices) for the I and Q baseband of a low-IF receiver. Its headline figure is a converter offset held within ±2 LSB at every corner by on-chip extended offset cancellation: the first-stage comparator is trimmed through a calibration input pair, and the residue amplifier's offset, times the stage gain, is then converted by the second stage and subtracted from every output code.

A 5-bit SAR first stage samples the input on its capacitor array and resolves five decisions. A quarter of the same array then flips around a folded-cascode OTA to amplify the residue by 4, and a 6-bit SAR second stage converts it over a quarter of the reference. The stages overlap by one bit, so the second stage absorbs first-stage decision errors of up to ±16 LSB. A SystemVerilog sequencer runs the 20-cycle frame, both calibrations and the digital correction DOUT = clamp(32·D1 + D2 − 16 − OFFSET, 0, 1023).

```
 INP/INN ─[bootsw]─┬─ cdac1 top plates ──[comp1 + trim pair]───────┐
                   │   128 units a side: 48 24 12 6 3, 3 dummy, 32 Cf │
 VCM ─[calsw]──────┘        │ amplify: tops to OTA inputs,            │
                            │ Cf bottoms to OTA outputs               │
                     [resamp: folded-cascode OTA, SC CMFB, bias]      │
                            │ OTA outputs to cdac2 bottom plates      │
                       cdac2 128 units a side ──[comp2]───────────┐   │
 CLK ─[clkbuf]─ sequencer (d_cosim) ◄── decisions ─────────────────┴───┘
                 ├─► switch drivers (drv, VDDA) for every phase and group
                 ├─► trimdac (6 bit) ─► comp1 calibration pair
                 └─► DOUT[9:0], DVALID, STATUS[11:0], TRIM_FLAG
```

## Results

Every figure below is from a run of the sign-off command on the schematic netlists (no block is drawn yet), with the sequencer in d_cosim.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Staircase error, codes 64 to 960 | 0 LSB at every level | ±1 LSB | `staircase`, tt, schematic |
| Staircase error at the other corners | +1 LSB (ss_cold), -1 LSB (ff_hot), worst level | ±4 LSB | `staircase`, ss_cold and ff_hot, schematic |
| Analog supply power at 5 MS/s | 0.79 mW | ≤ 3 mW | `staircase`, tt, schematic |
| Offset after calibration | -0.5 to +0.5 LSB | ±2 LSB | `offset`, tt, ss_cold and ff_hot, 5 mismatch samples each, schematic |
| Offset before calibration (printed only) | -1.5 to +3.5 LSB | none | same runs |
| Residue amplifier phase margin | 85.9 deg | ≥ 55 deg | `loop`, tt, schematic |
| Common-mode loop phase margin | 87.7 deg | ≥ 45 deg | `loop`, tt, schematic |
| Residue settling error | 1.5e-6 FS2 | ≤ 1/256 FS2 | `settle`, tt, schematic |
| Bias start-up time | 1.18 us | ≤ 5 us | `startup`, tt, schematic |
| Sequencer testbench failures | 0 | 0 | `make logic` |
| Status bus and flag failures | 0 | 0 | `make logic` |
| Unknown outputs after reset | 0 | 0 | `make reset` |

The figures of the other corners and of every block are in `doc/datasheet.md`. A whole-converter run at tt takes about 11 CPU-minutes (`doc/notes/converter-cpu-time.md`).

Rows that are not met yet, and blocks, faults and checks that are not built yet, are listed in `signoff/pending`, which CI prints.

## Set-up

```
make staircase     # the main job: the whole converter at tt on the eight-level staircase
make test          # installs the Python packages, builds, runs every test and the whole sign-off
```

CI runs `bash .ci/run`, which checks that the tools are there, calls `make test` and prints the pending list.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The other tools are ngspice 45 with d_cosim, Verilator, Icarus Verilog, GNU make, g++ and Python 3 with pytest and NumPy.

## Reference levels

REF1 is set from the stage-1 top-plate parasitic, because the parasitic scales every stage-1 DAC step by Ctot1/(Ctot1 + Cp1). `benches/cp1.sp` drives one top plate at 1 MHz in the hold state, with the bootstrapped switch, calibration switch, comp1 and the amplify switch attached, and subtracts the 128 unit capacitors. At tt it gives Cp1 = 87 fF, so REF1 = 1.0667 V × (4.409 pF + 0.087 pF)/4.409 pF = 1.088 V, and REF2 = REF1/4 = 0.272 V. Every deck takes VREFP1/VREFN1 = 0.9 V ± REF1/2 and VREFP2/VREFN2 = 0.9 V ± REF2/2 from `benches/levels.inc`.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a block; `cdac1` and `cdac2` are written by `tools/gen_cdac.py` |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | sign-off decks (`staircase`, `offset`, `loop`, `settle`, `startup`) and block testbenches (`blk_*`) |
| `tests/` | unit tests, the sequencer testbench and reset test |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block ports and timing, the design review, design notes |
