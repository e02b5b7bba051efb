# resamp layout

resamp is drawn by `layout/resamp.tcl`, which places the kit's Magic device generators (guard 0, gate contacts below the diffusion) in five rows and wires them by hand, in the same way as comp2. `make layout` runs it in batch Magic and leaves `build/layout/resamp.mag`, its device cells and `build/layout/resamp.gds`. `$PYTHON_EXE layout/render.py resamp` draws `doc/img/resamp_layout.png` from the GDS.

![resamp layout](../img/resamp_layout.png)

## Floorplan

The block is 99.0 um wide and 129.3 um tall (12817 um²). From the bottom up:

| Row or channel | Contents |
|---|---|
| resistors | `xrref` and `xrok`, laid on their side |
| substrate rail | p-tap strip, vssa |
| channel 0 | gate tracks of row A (`vbn`, `st`, `vbnc`, `vcm`) |
| row A | tail (16 fingers, centre), replica tail and input (4 fingers each) right of the tail, reference NMOS, start-up, cascode-bias NMOS `xcb_n1`, the NMOS cascode-bias stack (`xcb_nd` and `xcb_nc`) at the left end, detector NMOS |
| channel 1 | row A's drains and sources, then the switch gates, a vssa shield, `inp`, `inn` and a second shield |
| row B | input pair with a dummy at each end, input switches at both ends, their PMOS halves in two small n-wells |
| channel 2 | `foldp`, `foldn`, `tail`, then the switch nets, a p-tap line, then the gate tracks of row C |
| row C | NMOS cascodes and sinks mirrored about the centre, output switches, the CMFB preset switch, replica sink and cascode (4 fingers each), detector inverters, and the two sense capacitors at the ends |
| channel 3 | row C's drains and sources (`sinkn`/`sinkp`, `outn`/`outp` first), an n-tap line, then the gate tracks of row P2 |
| row P2 | PMOS cascodes (8 fingers of 40/1.5 um each) mirrored about the centre, n-tap strips between the tall devices at x = -16.17, 0, 16.17 and 32.35 um, start-up pull-up, CMFB and output switch PMOS, replica cascode (4 fingers), reference mirror, cascode-bias PMOS `xcb_p2`, the PMOS cascode-bias stack (`xcb_pb` and `xcb_pa`) at the right end, detector PMOS |
| channel 4 | row P2's drains and sources, an n-tap line, `vbp` |
| row P1 | current sources `xsrcp` and `xsrcn` (16 fingers of 18/2 um each), with four replica source fingers at each end |
| channel 5 | `foldp`/`foldn`, vdda, `rfold`, and the n-tap rail |

Every device terminal leaves its row on a vertical metal1 stub. Drains and sources go up to metal2 tracks in the channel above and gates go down to the channel below, so the stubs of the two rows that share a channel never meet. Vertical metal3 trunks join a net's tracks across channels. A track written `outn`/`outp` carries `outn` on the left half and `outp` on the right. The script stops the build if two trunks of different nets would come closer than metal3 spacing.

The P path (`inp`, `foldp`, `outn`, `sinkn`) is on the left and the N path on the right. The OTA devices, the input and output switches and the trunks of the two paths are mirror images about the vertical centre line, and the sense capacitors sit at mirrored places in one orientation. The bias, start-up, detector and CMFB switch devices fill the ends of the rows without symmetry.

Substrate and wells are tied inside the block by the rail and edge strips, by diffusion and li lines across channels 2, 3 and 4, and by the n-tap strips of row P2, whose 40 um fingers are too tall for the lines above and below to reach their middle. The lines and strips carry no metal1, so the stubs cross the lines. Without them Magic's latch-up rules (every diffusion within 15 um of a tap of the other type) fail in the middle of rows C and P2.

## CMFB replica

The replica branch sets `cmref`, the level to which the sense node `cmc` is preset in every reset, so its mismatch against the OTA shows up directly as output common-mode error in amplify. It is half of a half circuit, and every replica device is built from fingers of the same width and length as the OTA device it copies. We place each one beside its original so that gradients shift both alike:

| Replica device | Fingers | Placed |
|---|---|---|
| `xrep_src` | 8 of 18/2 um | row P1, four at each end of the `xsrcp`/`xsrcn` row, so its centroid is on the centre line like that of the sources |
| `xrep_pcas` | 4 of 40/1.5 um | row P2, right of `xpcasp` behind the output switch |
| `xrep_sink` | 4 of 5/1 um | row C, left of `xsinkn` behind the output and preset switches |
| `xrep_ncas` | 4 of 5/1 um | row C, next to `xrep_sink` |
| `xrep_tail` | 4 of 10/2 um | row A, directly right of `xtail` |
| `xrep_in` | 4 of 7.5/0.5 um | row A, next to `xrep_tail` |

The source fingers are drawn as two devices of four fingers (`xrep_src1`, `xrep_src2`), which LVS merges into the schematic's single `xrep_src`. Their `rfold` drains go up to a track of their own at the top of channel 5, which a trunk joins to the rest of `rfold`. The sink and cascode both sit on the left, behind the output and preset switches, so `rsink` and `cmref` stay short and in the left half of channels 2 and 3, clear of `rst`. The sense capacitors `xcsp` and `xcsn` are 12.1 um squares (0.3 pF each) at the two ends of row C, and their centres stay mirrored about the centre line. The extraction puts 0.09 fF between `cmref` and `rst` and 0.33 fF between `cmc` and `rst`.

## Input pair

The 16 fingers of 7.5/0.5 um are placed A B B A A B B A | B A A B B A A B (A = `inp`, drain `foldp`; B = `inn`, drain `foldn`) at a 1.48 um pitch, with a dummy at each end tied to vssa on all terminals. Both inputs have their centroid at the middle. The right half is the mirror image of the left with drain and source columns swapped, so each input has four fingers with its drain on the left and four with it on the right. Every pair stub runs up to the `tail` track, whichever of `foldp`, `foldn` and `tail` it lands on, and every gate stub runs down past both input tracks. The two input tracks lie between vssa shields, and the switch gates (`amp`, `amp_b`, `rstin`, `rstin_b`) stay below the lower shield.

The outputs never enter channels 1 and 2, and the input nets never reach channels 3 and 4. The extraction finds no coupling between either input and either output. `inp` carries 23.90 fF of wiring and `inn` 23.82 fF.

## Schematic changes

The kit draws `res_high_po` only in fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), and Magic extracts each as its own device. `xrref` and `xrok` were 1 um wide, so both became `sky130_fd_pr__res_high_po_1p41`, at lengths of 29.5 um and 35.6 um. These give the former values within 0.4% at tt, ss_cold and ff_hot (7.04 k and 8.45 k at tt, scratch operating points of the two models), which keeps the ratio of 1.2 for the detector. The 1.41 um bodies also match better than the 1 um ones. The estimated wire loads are gone. Every other device keeps the schematic's size, and multi-finger devices are drawn with the schematic's finger count (`xrep_src` in two halves), which LVS merges into the schematic's single device.

## Labels

Every port is labelled on a metal2 track in the top cell. The inner nets `cmc`, `cmref`, `foldp`, `foldn`, `tail`, `vbn`, `vbp`, `vbpc`, `vbnc`, `inp`, `inn`, `st`, `det`, `sinkp` and `sinkn` carry metal2 labels too, so benches can probe or hold them in the extracted netlist (for example `xamp.cmc`).

## Results

Unless the run column says otherwise, the figures come from the clean-clone CI run of commit 9f7cc1f (`.ci/run`, which runs `signoff run` on the resamp and converter configurations), with the extracted resamp and no mismatch. DRC, LVS and area come from `signoff run signoff/resamp.toml --only drawn` on a later commit whose layout script and schematic are those of 9f7cc1f.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Magic full DRC and KLayout DRC | clean | | | `signoff run signoff/resamp.toml --only drawn` |
| LVS | match, 69 devices, 14 ports | | | same run |
| Area | 12817 um² | | | same run |
| DC gain, smaller half of +-0.2 V (row `dc_gain`, at least 66 dB) | 69.7 dB | 66.8 dB | 71.3 dB | `gain` of the resamp configuration |
| DC gain as above, at 1.62 V and 85 C with the corner's process | 67.3 dB | 67.8 dB | 65.4 dB | `signoff sim signoff/resamp.toml gain --at vdd=1.62 --at temp=85`, outside CI |
| Phase margin, differential (`pm_deg`) | 80.9° | 87.0° | 75.9° | `loop` of the converter's configuration |
| Phase margin, common mode (`cm_pm_deg`) | 85.1° | 89.9° | 83.9° | same runs |
| Gain-bandwidth (`gbw_mhz`) | 91.8 MHz | 69.1 MHz | 125.3 MHz | same runs |
| Settling error at the end of amplify (`error_fs2`) | 1.5e-6 FS2 | 3.0e-4 FS2 | 1.3e-6 FS2 | `settle` of the converter's configuration |
| Output common mode at the end of amplify (`cm_error_mv`) | 2.1 mV | 0.7 mV | 2.8 mV | same runs |
| Bias start-up, 90% of the design current (`time_us`) | 1.33 us | 1.71 us | 1.15 us | `startup` of the converter's configuration |
| Supply current after start-up (`current_ua`) | 367 uA | 242 uA | 534 uA | same runs |

The `gain` bench (`benches/resamp_gain.sp`) runs the amplify phase with resamp, the stage-1 array (Cf in feedback, groups at mid) and cdac2's bottom plates on the outputs, all driven through the converter's switch drivers. Group 4 of stage 1 leaves a residue of +51 mV, 0 or -51 mV, which the loop amplifies to +0.2 V, 0 or -0.2 V. The gain is the change of the output over the change of the OTA's own input (`inp` - `inn` behind the amplify switches) between the middle run and each end, taken 1 us into amplify. The row takes the smaller of the two halves, because that is the gain error at the end of the swing.

The `loop`, `settle` and `startup` runs simulate the extracted resamp (and in the first two the extracted comp2) with the other blocks as schematics. The settling limit is FS2/256 (3.9e-3 FS2), and the design target of FS2/1024 is met at ss_cold too. The gain-bandwidth at ss_cold stays below the 75 MHz design target of the Motnull architecture, while phase margin and settling keep wide margins there. Every other bench of the converter's configuration, the whole-converter and model benches included, also simulates the extracted resamp.

## Output common mode with mismatch

The output common mode at the end of amplify follows the mismatch between the CMFB replica and the OTA, and the row `amp_output_cm` judges its 20 mV budget only without mismatch. The figures with mismatch, and why the budget stays open in the pending list, are in the note "resamp: output common mode follows the CMFB replica's mismatch", section "Present figures".

## Failures met while drawing

The sinks first stood 0.2 um from the NMOS cascodes, because the width of an 8-finger device was added up wrongly by hand. Magic and KLayout both reported diffusion spacing, and the sinks and the devices beside them were moved out.

The first extraction put 4.7 fF between `cmc` and `rst`, whose tracks ran side by side across channel 2. When `rst` falls at the start of amplify it pulls charge out of the floating sense node, and the CMFB then moved the output common mode up by 22 mV (against 2 mV on the schematic) and the gain down by 0.5 dB. `cmc` now runs between the `vbnc` and `cmref` tracks, and the coupling is 0.33 fF.

The sense capacitors' bottom plates need 1.2 um to any other metal3, and the top plates 1.34 um. The via stack that brings each top plate to its output track was first placed 0.9 um above the capacitor, so channel 3 now starts 1.5 um above row C.
