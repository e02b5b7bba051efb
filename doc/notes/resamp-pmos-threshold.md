# resamp: standard-threshold PMOS cannot bias at 1.62 V

The first bias core stacked a `pfet_01v8` diode on an NMOS diode. In the kit's models the standard PMOS has a threshold near 1 V once L is 0.25 um or more: at tt, W = 5 um and L = 0.5 um, it carries 0.4 uA/um at a source-gate voltage of 1.0 V, and at ss_cold it still needs about 1.2 V for 1 uA/um. A PMOS diode on an NMOS diode then needs about 2 V, which a 1.62 V supply cannot give.

Every PMOS in resamp is therefore a `pfet_01v8_lvt` (7 uA/um at 0.6 V, tt, L = 0.35 um), and the NMOS of the bias core and the mirrors are `nfet_01v8_lvt` too. At ss_cold the core then needs 0.90 V (PMOS diode) plus 0.59 V (NMOS diode), 1.49 V in all. The numbers come from a scratch sweep of W = 5 um devices over L at tt, ss_cold and ff_hot.
