# resamp: no headroom for the PMOS cascodes at 1.62 V and 85 C

## What failed

At fast transistors, VDDA = VDDD = 1.62 V and 85 C the model bench gave DNL -1 LSB, a missing code at each stage-1 transition, without mismatch and in three of ten samples, and SNDR 56.07 dB. At tt, 1.62 V and 85 C one sample reached -0.84 LSB. The OTA's DC gain over ±0.2 V was 40.9 dB at ff, 46.6 dB at tt and 52.0 dB at ss there (resamp gain bench, schematic), against 67 dB at the locked corners. The converter rows at the locked corners could not see it, because ff_hot runs at 1.98 V.

## Cause

The PMOS cascode gate came from a weak diode (W 1.3 um, L 2 um) fed by one NMOS unit, whose source-gate voltage stays near 1.2 V over the corners. At 1.62 V it put vbpc at 0.41 V, so the folded nodes sat at 1.03 to 1.10 V. That left the current sources about 0.52 V, far more than they need, and the cascodes 0.03 to 0.1 V at the top of the swing (1.0 V), so the cascodes were in triode. Moving the bias alone was not enough: with the old sizes the two saturation voltages at ff, 1.62 V and 85 C added up to 0.68 V (sources 0.38 V, cascodes 0.29 V, BSIM `vdsat`), more than the 0.62 V between VDDA and the top of the swing.

## Fix

- Both cascode gates come from stacks that copy the devices they bias: a triode copy of the source (or sink) under a diode copy of the cascode. The triode drop follows the source's overdrive, so the folded node sits 0.10 to 0.17 V above the source's saturation voltage at every corner, and the rest of the supply goes to the cascode.
- The PMOS units are three times as wide (W 24 um, L 2 um), so the sources saturate at 0.25 V at ff, 1.62 V and 85 C.
- The sources are 12 units instead of 16. The output branch carries 40 uA at tt instead of 80 uA, which halves the cascodes' current and doubles their output resistance. The cascodes are twice as wide (W 320 um, L 1.5 um) and saturate at 0.13 V there. The tail is unchanged, so the input pair's gm is too, and GBW moved by less than 4% (91.8 / 69.1 / 125.3 MHz at tt / ss_cold / ff_hot, loop bench, extracted).
- The taller cascode row no longer lets the tap lines above and below it reach its middle (latch-up rule LU.3), so four n-tap strips stand between the tall devices.

resamp draws 20% less current (367 uA at tt, schematic). In the CI run of this change the model gave DNL -0.24 to +0.05 LSB and SNDR 60.33 to 60.40 dB at 1.62 V and 85 C for the three processes (10 mismatch samples each for DNL), and the loop bench gave 65.8 dB at ff, 1.62 V, 85 C (crossed-corner run outside CI), still 0.2 dB short of the architecture's 66 dB target, which stays in the pending list. The gain over ±0.2 V is 69.7 / 66.8 / 71.3 dB at tt / ss_cold / ff_hot and 67.3 / 67.8 / 65.4 dB at the same processes with 1.62 V and 85 C (resamp gain bench, extracted).

## What was tried

Scratch sweeps of the gain bench at the six points (schematic) compared the bias stacks alone with the old sizes (44.5 dB at ff, 1.62 V, 85 C, and the sources' smaller margin cost 2 dB at ss_cold), half-density PMOS units with 16 source units (53.7 dB), and 12 source units with units of 16, 20 and 24 um (60.7 to 66.0 dB). Shorter cascodes (L 1 um) kept their margin but lost 1.5 to 2 dB at every point. A wider triode copy moves margin from the sources to the cascodes: it gains 0.2 dB at ff, 1.62 V, 85 C for every 0.4 dB lost at ss_cold, which sets the gain row's margin, so the copy was left at W 6 um.
