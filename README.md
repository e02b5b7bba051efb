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

resamp (the residue amplifier with its bias and CMFB) and comp2 are drawn, and every bench that contains them simulates their extracted netlists; the other blocks are schematics with estimated wire loads. The sequencer runs in d_cosim with a 2.5 ns output budget, and is routed on sky130hd by the stock OpenROAD flow. SNDR, DNL and INL come from the Python error model, whose parameters are simulated from the same blocks at each corner and mismatch sample. Each figure below comes from the clean-clone CI run of commit 9f7cc1f (later commits change documents, plots and the pending list only) and names its run: bench, corners, mismatch samples and netlist ("extracted" means resamp and comp2 extracted, the rest schematic).

| Figure | Value | Limit | Run |
|---|---|---|---|
| Staircase error, codes 64 to 960 | 0 LSB at every level | ±1 LSB | `staircase`, tt, extracted |
| Staircase error at the other corners | +1 LSB (ss_cold), -1 LSB (ff_hot), worst level | ±4 LSB | `staircase`, ss_cold and ff_hot, extracted |
| Analog supply power at 5 MS/s | 0.735 mW | ≤ 3 mW | `staircase`, tt, extracted |
| Offset after calibration | -0.5 to +0.5 LSB | ±2 LSB | `offset`, tt, ss_cold and ff_hot, 5 mismatch samples each, extracted |
| Offset before calibration (printed only) | -1.5 to +0.5 LSB | none | same runs |
| Residue amplifier phase margin | 80.9 / 87.0 / 75.9 deg | ≥ 55 deg | `loop`, tt / ss_cold / ff_hot, extracted |
| Common-mode loop phase margin | 85.1 / 89.9 / 83.9 deg | ≥ 45 deg | `loop`, tt / ss_cold / ff_hot, extracted |
| Residue settling error | 1.5e-6 / 3.0e-4 / 1.3e-6 FS2 | ≤ 1/256 FS2 | `settle`, tt / ss_cold / ff_hot, extracted |
| Residue amplifier output common mode | 2.1 / 0.7 / 2.8 mV | ≤ 20 mV | `settle`, tt / ss_cold / ff_hot, no mismatch, extracted |
| Bias start-up time | 1.33 / 1.71 / 1.15 us | ≤ 5 us | `startup`, tt / ss_cold / ff_hot, extracted |
| Residue amplifier DC gain over ±0.2 V | 69.7 / 66.8 / 71.3 dB | ≥ 66 dB | `signoff/resamp.toml`, extracted resamp |
| Residue amplifier DC gain over ±0.2 V at 1.62 V, 85 C | 67.3 / 67.8 / 65.4 dB (tt / ss / ff) | 66 dB, target of the Motnull architecture | `signoff sim signoff/resamp.toml gain --at vdd=1.62 --at temp=85`, extracted resamp |
| comp2 decision time at 0.5 mV | 0.75 / 1.22 ns / not met at ff_hot | ≤ 3 ns | `signoff/comp2.toml`, extracted comp2 |
| Bootstrapped switch, highest voltage across two terminals | 1.832 / 1.886 / 2.004 V (not met at ff_hot) | ≤ 1.98 V | `stress`, tt / ss_cold / ff_hot, schematic |
| Bootstrapped switch, largest junction forward bias | 0.192 / 0.180 / 0.216 V | ≤ 0.3 V | same runs |
| comp1 residual after the trim search | 0.92 / 0.69 / 1.41 (not met) steps | ≤ 1 step | `trim`, tt / ss_cold / ff_hot, 5 mismatch samples a corner, extracted |
| comp1 offset sigma over half the trim range | 0.117 / 0.120 / 0.117 | ≤ 0.25 (range ≥ 4 sigma) | `trim`, tt / ss_cold / ff_hot, 8 mismatch samples a corner, extracted |
| SNDR, 2.4 MHz at -1 dBFS | 60.51 / 60.56 / 60.26 dB | ≥ 56 dB (stretch 58) | `model`, tt / ss_cold / ff_hot, extracted parameters |
| SNDR at 1.62 V, 85 C | 60.37 / 60.40 / 60.33 dB (tt / ss / ff) | ≥ 56 dB | `model`, each corner's process at VDDA = VDDD = 1.62 V and 85 C, extracted parameters |
| DNL | -0.20 to +0.07 / -0.23 to +0.03 / -0.20 to +0.07 LSB | ±0.75 LSB | `model`, tt / ss_cold / ff_hot, 10 mismatch samples a corner, extracted parameters |
| DNL at 1.62 V, 85 C | -0.21 to +0.05 / -0.21 to +0.05 / -0.24 to +0.04 LSB (tt / ss / ff) | ±0.75 LSB | `model`, each corner's process at VDDA = VDDD = 1.62 V and 85 C, 10 mismatch samples a corner, extracted parameters |
| Offset after calibration, model less transistors | -0.75 / -0.75 / -0.75 LSB | ±1 LSB | `agree`, tt / ss_cold / ff_hot, extracted |
| Routed sequencer, worst setup slack | +0.163 ns (slow), +1.621 ns (fast) | ≥ 0 | `flow`, slow and fast Liberty, 5% derate |
| Routed sequencer, worst hold slack | +0.638 ns (slow), +0.192 ns (fast) | ≥ 0 | same run |
| Routed sequencer, routing violations | 0 | 0 | same run |
| Sequencer testbench failures | 0 | 0 | `make logic` |
| Status bus and flag failures | 0 | 0 | `make logic` |
| Unknown outputs after reset | 0 | 0 | `make reset` |

The figures of every block, the layouts and their areas (resamp 12817 um², comp2 388 um²) are in `doc/datasheet.md`. Crossed corners are recorded in `doc/notes/crossed-corners.md` and the power-up runs in `doc/notes/powerup-runs.md`; both are make targets outside CI (`make crossings`, `make powerup CORNER=ss_cold`). The routed sequencer has 915 standard cells in 24605 um² of core (`make flow`). A whole-converter run takes about 11 to 15 CPU-minutes (`doc/notes/converter-cpu-time.md`, measured on an earlier machine) and a model run 1.8 to 2.8 CPU-minutes (CI run of 409d922). The clean-clone `.ci/run` of commit 409d922, alone on the machine with an empty HOME, took 2994 s (50 minutes) of wall time on 8 cores and 346 CPU-minutes (344 user, 3 system), against the 30 minutes that CI aims at and the 240 CPU-minutes that two cores give in 120 minutes. The item stands in the pending list.

Rows that are not met yet, and blocks, faults and checks that are not built yet, are listed in `signoff/pending`, which CI prints.

## Set-up

```
make staircase     # the main job: the whole converter at tt on the eight-level staircase
make test          # installs the Python packages, builds, runs every test and the whole sign-off
```

CI runs `bash .ci/run`, which checks that the tools are there, calls `make test` (which runs `signoff run` on every configuration in `signoff/`), prints the pending list and ends with its wall time and the CPU time of everything it ran.

Outside CI, `make sine` runs the whole converter on a coherent sine (about 90 CPU-minutes), `make plots` draws the datasheet's plots from the run folders of the last `make signoff` (or `RUNS=...`), and `make crossings` and `make powerup CORNER=ss_cold` run the crossed corners and the power-up deck.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The other tools are ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic and netgen (the drawn blocks, through the sign-off command), KLayout, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME` (the routed sequencer, platform sky130hd), GNU make, g++ and Python 3 with pytest, NumPy and Matplotlib (plots only), and the sky130A kit under `$PDK_ROOT`.

## Reference levels

REF1 is set from the stage-1 top-plate parasitic, because the parasitic scales every stage-1 DAC step by Ctot1/(Ctot1 + Cp1). `benches/cp1.sp` drives one top plate at 1 MHz in the hold state, with the bootstrapped switch, calibration switch, comp1 and the amplify switch attached, and subtracts the 128 unit capacitors. At tt it gives Cp1 = 87 fF, so REF1 = 1.0667 V × (4.409 pF + 0.087 pF)/4.409 pF = 1.088 V, and REF2 = REF1/4 = 0.272 V. Every deck takes VREFP1/VREFN1 = 0.9 V ± REF1/2 and VREFP2/VREFN2 = 0.9 V ± REF2/2 from `benches/levels.inc`.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a block; `cdac1` and `cdac2` are written by `tools/gen_cdac.py` |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `flow/` | the sequencer's OpenROAD flow: design configuration, constraints, timing script and driver (`make flow`) |
| `model/` | the Python error model, its block simulations (`model/decks/`) and the `model` and `agree` benches |
| `layout/` | Magic Tcl scripts of the drawn blocks (resamp, comp2), their make rules and the PNG renderer |
| `benches/` | sign-off decks (`staircase`, `offset`, `loop`, `settle`, `startup`, `stress`, `trim`, `powerup`, `sine`, `comp2_decision`, `resamp_gain`), the shared includes `levels.inc`, `converter.inc` and `amplify.inc`, and block testbenches (`blk_*`, `cp1`) |
| `tests/` | unit tests, the sequencer testbench and reset test, and the planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations (`adc`, `comp2`, `resamp`), the locked limits and the pending list |
| `tools/` | the array generator, the block-bench runner and the datasheet's plot script |
| `runs/` | a configuration for runs outside CI: crossed corners, power-up and the sine |
| `doc/` | block ports and timing, the datasheet, the design review, design notes and recorded attempts |
