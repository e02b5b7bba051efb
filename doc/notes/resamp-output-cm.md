# resamp: output common mode follows the CMFB replica's mismatch

The settle bench without mismatch put the output common mode at the end of amplify 1.6 to 4.8 mV from VCM at every corner, well inside the 20 mV budget. The converter's offset deck told another story: at ss_cold its two mismatch samples read +58 and -14 mV (offset deck, ss_cold, 2 samples, extracted resamp with the eighth-size replica). A scratch configuration gave the settle bench three mismatch samples at ss_cold, and they read -11.6, +21.9 and +24.3 mV against 1.6 mV without mismatch.

The cause is the reset-type CMFB itself. While `rst` holds the outputs at VCM, the sense node `cmc` is preset to `cmref`, the sink gate voltage of a replica branch. In amplify the sinks then carry what the replica says they need, and any mismatch between replica and OTA must be corrected by the loop with an output common-mode error. A gate error at `cmc` reaches the outputs divided by the sense divider, Cs/(Cs + C_gates), which was about 0.45. The replica was an eighth of a half circuit built from single fingers, and its output branch current is the difference of a source and a tail current, so a few mV of threshold mismatch there gave tens of mV at the outputs. The preset switch's charge injection onto `cmc` was a suspect, but it only accounts for the small error without mismatch.

The replica is now half of a half circuit, each device built from four or eight fingers of the OTA's own widths, and the sense capacitors grew from 0.2 to 0.3 pF. On the schematic the same three settle samples at ss_cold read 7.5, 9.4 and 8.9 mV, and the converter's offset deck (ss_cold, 2 samples, schematic) read -6.8 and +8.8 mV. With the redrawn layout the three settle samples at ss_cold read 4.8, 12.9 and 4.9 mV (extracted resamp, whose fingers draw mismatch one by one, so these are other draws than the schematic's). The replica draws about 60 uA more, and the larger sense capacitors cost about 4% of GBW (93.3 MHz at tt, 71.7 MHz at ss_cold, loop bench, extracted), which leaves ss_cold below the 75 MHz design target of the Motnull architecture; phase margin and settling keep wide margins (90.5 deg, 3.3e-4 FS2 at ss_cold).

The settle bench's figure `cm_error_mv` is judged by the row `amp_output_cm` (at most 20 mV, every corner), and the offset deck prints the converter's own output common mode at F18 of the last offset frame as `out_cm_mv`.

In the CI run of the offset deck on the redrawn block (15 mismatch samples, extracted resamp and comp2), the converter's own output common mode read 1.7 to 12.9 mV at tt and ff_hot, and 2.5 to 24.6 mV at ss_cold, where sample 2 is the one above the 20 mV budget. That case stays in the pending list.
