# cdac2 first had 125 units a side

The stage-2 array was first written with 29 units returned to VCM beside the three split-off units, so a side summed to 125 units and every stage-2 DAC step came out 2.4% large. The generator's own count (`assert index == 128`) stopped it. The units left after the five groups are 128 - 93 = 35, of which three are split off, so the group that returns to VCM after sampling has 32 units. `tests/test_arrays.py` now checks the group sizes and the 128-unit total of both arrays.
