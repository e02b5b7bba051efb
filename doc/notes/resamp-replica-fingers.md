# resamp: the CMFB replica needs the same finger width as the OTA

The CMFB sense capacitors are preset to `cmref`, the gate voltage of a one-eighth replica of a half circuit. In the first version the replica devices were single narrow fingers (5 um) while the OTA devices were single wide ones (40 and 80 um). At ss_cold the narrow-width terms of the LVT models then made the replica sink and tail carry about 10% less per micron than the OTA's, so the output branches were 7 uA a side out of balance at R10, which by hand estimate the CMFB would have turned into about 10 mV of common-mode error.

The fix is to build every OTA device that the replica copies from fingers of the replica's own width, with `nf` (for example the sinks are `w=40 nf=8` against a replica of `w=5`). The imbalance in the reset state fell to about 1 uA in total at every corner, and the settle bench shows less than 5 mV of output common-mode error at the end of amplify.
