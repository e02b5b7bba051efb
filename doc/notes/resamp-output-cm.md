# resamp: output common mode follows the CMFB replica's mismatch

## Failure

With an eighth-size CMFB replica built from single fingers, the output common mode at the end of amplify stood 1.6 to 4.8 mV from VCM without mismatch, but the converter's offset deck read +58 and -14 mV in its two mismatch samples at ss_cold, and three mismatch samples of the settle bench at ss_cold read -11.6, +21.9 and +24.3 mV, against the 20 mV budget of the Motnull architecture.

## Cause

The cause is the reset-type CMFB itself. While `rst` holds the outputs at VCM, the sense node `cmc` is preset to `cmref`, the sink gate voltage of a replica branch. In amplify the sinks then carry what the replica says they need, and any mismatch between replica and OTA must be corrected by the loop with an output common-mode error. A gate error at `cmc` reaches the outputs divided by the sense divider, Cs/(Cs + C_gates), about 0.45. The replica's output branch current is the difference of a source and a tail current, so a few mV of threshold mismatch in a small replica gave tens of mV at the outputs. The preset switch's charge injection onto `cmc` accounts only for the small error without mismatch.

## Fix

The replica is half of a half circuit, each device built from four or eight fingers of the OTA's own widths and lengths and placed beside the device it copies (note "resamp layout", section "CMFB replica"), and the sense capacitors are 0.3 pF each.

## Present figures

All with the extracted resamp. The settle bench's figure `cm_error_mv` is judged by the row `amp_output_cm` (at most 20 mV, every corner), which runs without mismatch. The offset deck prints the converter's own output common mode at F18 of the last offset frame as `out_cm_mv`; no row judges it.

| Run | Samples | Output common mode |
|---|---|---|
| `settle`, tt / ss_cold / ff_hot, no mismatch (CI run of 9f7cc1f) | 1 each | 2.1 / 0.7 / 2.8 mV |
| `settle`, ss_cold, a scratch configuration outside CI with three mismatch samples (netlist of 9f7cc1f) | 3 | 3.5, 1.9 and 17.9 mV |
| `offset`, tt, ss_cold and ff_hot (CI run of 9f7cc1f) | 5 each, 15 in all | -7.2 to +10.3 mV |

The extracted netlist draws mismatch once per finger and the schematic once per device, so extracted and schematic samples are different draws. The settle bench with mismatch has not been run at tt or ff_hot. The block's gain-bandwidth, phase margin and settling with this replica stand in the note "resamp layout", section "Results".

The 20 mV budget is judged only without mismatch. With mismatch it rests on the three settle samples at ss_cold and the offset deck's 15 samples, and the largest of these, 17.9 mV, lies 2.1 mV inside it. That does not show the budget over mismatch, so `output_cm_mismatch` stays in the pending list.
