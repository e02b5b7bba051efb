# comp2 layout

comp2 is drawn by `layout/comp2.tcl`, which places the kit's Magic device generators (nf = 1, no guard ring) in three rows and wires them by hand. `make layout` runs it in batch Magic and leaves `build/layout/comp2.mag`, its device cells and `build/layout/comp2.gds`. `$PYTHON_EXE layout/render.py` draws `doc/img/comp2_layout.png` from the GDS.

![comp2 layout](../img/comp2_layout.png)

## Floorplan

From the bottom up:

| Row or channel | Contents |
|---|---|
| substrate rail | p-tap strip, vssa, joined to p-tap strips up both sides of the NMOS rows |
| channel A | input tracks `inp`, `inn` |
| input pair | eight 2/0.3 um fingers and two dummies |
| channel B | `vssa`, `dp`, `tail`, `dn`, `vssa`, `op`/`on`, `sp`/`sn`, `out_b`/`out` |
| NMOS row | latch pair, tail (two 2 um halves), output inverters, SR latch pull-downs |
| channel C | `out`, `op`, `clk`, `on`, `out_b`, `sp`/`sn` |
| PMOS row | latch, reset, inverter and SR latch devices, each above the NMOS that shares its gate |
| channel D | `op`/`on`, `dp`/`dn`, `sp`/`sn`, `sa`/`sb`, `out_b`/`out` |
| well rail | n-tap strip, vdda, inside the n-well that covers the PMOS row |

Device terminals leave the rows on vertical metal1 and land on horizontal metal2 tracks with a via1. Nets that appear in more than one channel are joined by vertical metal3 trunks, the P-side nets on the left and the N-side nets on the right. A track written `op`/`on` carries `op` on the left half and `on` on the right. Apart from the input pair, the block is a mirror image about its vertical centre line, with the P path on the left.

The inputs stay in channel A under the pair, far from every output and from the clock. The gates of each NMOS/PMOS pair share one metal1 line through channel C, so the clock and the latch nets reach their gates there.

## Input pair

The fingers are placed A B B A B A A B (A = `inp`, drain `dp`; B = `inn`, drain `dn`) at a 1.5 um pitch, with a grounded dummy at each end. Both inputs have their centroid at the middle. The right half is the mirror image of the left, with drain and source columns swapped, so each input has two fingers in each orientation and every `dp` column has the same neighbours as a `dn` column. All pair stubs run up to the `dn` track whichever track they land on, and the latch sources and tail drains of the NMOS row all run down past the `dp` track. In the extraction `dp` carries 10.65 fF of wiring and `dn` 10.64 fF, and their couplings to `tail` are 4.12 fF and 4.09 fF.

The tail is drawn as two 2 um devices, one on each side of the centre line. LVS merges them into the schematic's single 4 um device. No other size changed, and the schematic lost only its estimated wire loads.

## Labels

Every port is labelled on metal in the top cell (`inp`, `inn`, `clk`, `out`, `out_b` on metal2, `vdda` and `vssa` on metal1). The inner nets `tail`, `dp`, `dn`, `op`, `on`, `sp`, `sn`, `sa` and `sb` carry metal2 labels, so benches can probe them in the extracted netlist.

## Results

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Magic full DRC and KLayout DRC | clean | | | `signoff run signoff/comp2.toml` |
| LVS | match | | | same run |
| Area | 388.5 um² (18.7 um × 20.8 um) | | | same run |
| Decision time, 0.5 mV, worse sign | 0.73 ns | 1.16 ns | 0.56 ns | `decision`, extracted, no mismatch |
| Input on the top plates at the edge, smaller sign | 0.42 mV | 0.43 mV | 0.39 mV | same runs |
| clk2 behind the sequencer clock | 0.10 ns | 0.14 ns | 0.08 ns | same runs |

The decision-time limit is 3 ns. The sequencer takes the decision at the falling edge 5 ns after comp2 fires, the input bridge carries 1.5 ns, and we keep 0.5 ns for the clk2 lag and the duty cycle. The `decision` bench (`benches/comp2_decision.sp`) sets the cdac2 top plates 0.5 mV apart through 100 MΩ, drives comp2's clock through the real clock buffer and loads `out` with the sequencer's input bridge. A 20 mV opposite input at the first edge makes the latch output switch at the second edge, where the time is taken. The previous decision leaves 0.07 to 0.11 mV on the floating top plates in its own favour, which is why the input at the edge reads 0.39 to 0.43 mV for one sign.

On the schematic (no wire loads) the same bench gives 0.37 ns at tt. `blk_comp2` at tt on the schematic gives an offset of 0.002 mV, 0.38 ns delay, 144 fJ a decision and 0.64 mV rms input noise (estimate from .noise).

The `finger_swap` fault (`tests/faults/comp2_finger_swap.patch`) moves the drain of `xinp4` onto the `dn` track, and LVS refuses it.

Not run yet: any whole-converter bench with the extracted comp2, and the decision time with mismatch.

## Failures met while drawing

The first layout had every pair finger in the same orientation (pattern A B B A A B B A). The last `dp` finger then faced a dummy while every `dn` drain faced tail sources, and the tail drains of the NMOS row ran down beside `dn` drains only. `dn` carried 0.26 fF more wiring than `dp` and 0.37 fF more coupling to `tail`, which swings with every clock edge. The extracted comparator then resolved the positive 0.5 mV input but not the negative one at tt, while the schematic resolved both in 0.37 ns. Mirroring the right half and giving every `dp` and `dn` stub the same length and crossings brought the difference down to 0.02 fF, and both signs now resolve.

A later build shorted `tail` to `vssa` in LVS with no DRC error. `load comp2` had read the previous build's `comp2.mag` from the build folder, and the script painted the new wiring over the old. The script now deletes `comp2.mag` before it loads the cell. Dummies with source and drain on `tail` were also tried, but netgen keeps such a device, so the dummies are tied to `vssa` on all terminals.
