# comp1 trim range short of 4 sigma

With the first VCM-centred trim DAC the trim testbench gave a sigma of `offset_per_half_range` of 0.29 at tt and 0.32 at ss_cold, against at most 0.25 (8 samples, resamp extracted). Two things added up. comp1's offset had a sigma of about 14 mV with four 1 um input fingers a side. And the DAC had one rheostat a side, so its strings changed their total with the code and the common mode fell by 40 mV towards codes 0 and 63. The calibration pair's gain follows that common mode, so the step near the ends of the range was about a quarter smaller than at mid code, just where the samples with large offsets ended.

We doubled comp1's input pair to eight fingers a side and its calibration pair to two, which keeps the trim gain at the finger ratio and cuts the offset. The DAC now has a second rheostat above each output with the complementary code, so every string keeps its total and the common mode stays on VCM at every code. With both changes the sigma is 0.149 at tt, 0.163 at ss_cold and 0.150 at ff_hot (trim testbench, 8 samples, resamp extracted, the rest schematic). The runs are in "comp1 trim: reference, settling and search".
