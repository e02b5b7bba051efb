# Trim gain of the comp1 calibration pair

The calibration pair should move the comp1 threshold by a quarter of the trim voltage. Two effects kept it from doing so.

A single 1 um device in the calibration pair against a single 4 um device in the main pair gave a trim gain of 0.18, not 0.25. SKY130's narrow devices carry less current per micron (at 0.9 V gate and drain, 33 uA/um at 1 um against 46 uA/um at 4 um in the tt models). We build the main pair from 1 um fingers a side and the calibration pair from a quarter as many identical fingers (now eight and two), which brings the gain to 0.25 when the trim common mode equals VCM.

The gain also follows the trim common mode. With a shared tail, the tail node precharges to the higher of the two gate levels minus a threshold, so whichever pair sits higher takes the early integration current. At tt the gain was 0.115, 0.25 and 0.395 for a trim common mode of 0.81, 0.90 and 0.99 V. A separate tail switch for the calibration pair reduces this to 0.145, 0.235 and 0.31, but at ss_cold 0.235 leaves the range just short of 40 mV with our step, so comp1 keeps the shared tail. The trim DAC first took its strings from VDDA, so its common mode followed the supply (0.556 VDDA, which is VCM only at ss_cold), and the referred step grew from 1.3 mV at ss_cold to about 3.2 mV at ff_hot. The strings now run from VREFP1, and mid code sits on VCM at every corner, so the gain stays near its VCM value (see "comp1 trim: reference, settling and search" for the DAC and the step at each corner).
