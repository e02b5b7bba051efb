# Trim DAC settling glitch from switch gate charge

The trim DAC sets each output with a rheostat of binary segments, each shorted by an NMOS. In the first version the shorting switches were sized for a small on-resistance (32 um for the LSB segment). When the code stepped from 31 to 32, five gates rose together and coupled their charge into the rheostat, whose top node jumped by 0.5 V. That node feeds the 63 k output through the long fixed arm, so the differential trim overshot by 140 mV and was still 10 mV off after 40 ns (tt).

We halved the switch widths and added a dummy beside every switch, the same size, with drain and source tied to the upper node of its segment and its gate on the complementary bit. The dummy takes back the channel and overlap charge that the switch releases. The same step now settles to 0.17 mV of its final value in 40 ns at tt and 0.43 mV at ss_cold (blk_trimdac). The DAC now has a second rheostat with PMOS switches above each output, and its dummies sit on the lower node of each segment, the one facing the output. The settling of every step the search makes is in "comp1 trim: reference, settling and search".
