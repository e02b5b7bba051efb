# The offset deck's analog print failed on saved vectors

The first offset runs measured `v(xadc.aoutp,xadc.aoutn)` after `save v(xadc.aoutp) v(xadc.aoutn)`. ngspice saves the two node vectors but cannot form the differential form from them, so every sample ended with "no such vector" and printed no offset at all, although all twenty conversions had given codes 511 or 512. The deck now forms the differences with `let` and measures those.
