# Sizing the calibration switch at VCM

A transmission gate of LVT devices is weakest near mid-supply, where both devices have the least overdrive. Our first calibration switch (6 um devices) was sized from an on-resistance taken with 100 uA through it. This drop moves the measuring point away from VCM and reported 1.5 k at ss_cold. The large-signal settling of a 4.4 pF top plate from 1.2 V gave a time constant of 10.5 ns near VCM instead, equivalent to about 2.3 k with the cap-high corner's 4.9 pF. At 8 um the plate was still 5.7 mV short of VCM at the end of the 40 ns window.

With 16 um devices, the same test at ss_cold leaves 0.14 mV after 40 ns. Injection when the switch opens is 1.4 to 2.7 mV, common mode on both plates, with a nominal differential part of 0.012 mV at ss_cold.
