* Residue amplifier: folded-cascode OTA, reset-type switched-capacitor CMFB, self-biased reference
.subckt resamp topp topn outp outn vcm amp amp_b rstin rstin_b rst rst_b bias_ok vdda vssa

* amplify switches
xswap_n topp amp inp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2.6 kohm at ss_cold into about 0.25 pF of gate, pole near 250 MHz
xswap_p topp amp_b inp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ carries most of the conduction at VCM on ss_cold
xswan_n topn amp inn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as swap_n
xswan_p topn amp_b inn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as swap_p

* input reset
xswrip_n inp rstin vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 12 kohm at ss_cold is ample for the gate node, small for low injection
xswrip_p inp rstin_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the NMOS to cancel its charge
xswrin_n inn rstin vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as swrip_n
xswrin_p inn rstin_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as swrip_p

* output reset
xswrop_n outp rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5.6 kohm at ss_cold, 11 ns into 2 pF against 115 ns of reset
xswrop_p outp rst_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the NMOS to cancel its charge
xswron_n outn rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as swrop_n
xswron_p outn rst_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as swrop_p

* input pair
* Eight separate 7.5 um fingers a side, for the common-centroid layout and one mismatch
* draw each. Together they give 1.26 mS at ss_cold, 80 MHz into the 2.2 pF load.
xinp1 foldp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one of eight, L 0.5 for output resistance
xinp2 foldp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one of eight
xinp3 foldp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one of eight
xinp4 foldp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one of eight
xinp5 foldp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one of eight
xinp6 foldp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one of eight
xinp7 foldp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one of eight
xinp8 foldp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one of eight
xinn1 foldn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one of eight, L 0.5 for output resistance
xinn2 foldn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one of eight
xinn3 foldn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one of eight
xinn4 foldn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one of eight
xinn5 foldn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one of eight
xinn6 foldn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one of eight
xinn7 foldn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one of eight
xinn8 foldn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one of eight
xtail tail vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2  $ 16 reference units, 160 uA at tt, 0.27 V of headroom at ss_cold

* folded cascode
xsrcp foldp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=288 l=2 nf=16 ad=41.76 as=46.98 pd=292.64 ps=329.22  $ 12 reference units, 80 uA to the input half and 40 uA to the output branch at tt
xsrcn foldn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=288 l=2 nf=16 ad=41.76 as=46.98 pd=292.64 ps=329.22  $ as srcp
xpcasn outn vbpc foldp vdda sky130_fd_pr__pfet_01v8_lvt w=320 l=1.5 nf=8 ad=46.4 as=58 pd=322.32 ps=402.9  $ 0.13 V saturation voltage at ff, 1.62 V, 85 C, L 1.5 for output resistance
xpcasp outp vbpc foldn vdda sky130_fd_pr__pfet_01v8_lvt w=320 l=1.5 nf=8 ad=46.4 as=58 pd=322.32 ps=402.9  $ as pcasn
xncasp outp vbnc sinkp vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ gm ro about 85, lower side well above the upper
xncasn outn vbnc sinkn vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ as ncasp
xsinkp sinkp cmc vssa vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ CMFB controlled, L 1 keeps the gate load of the sense caps low
xsinkn sinkn cmc vssa vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ as sinkp

* common-mode sense, 0.3 pF each
xcsp outp cmc sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1  $ 0.3 pF against about 0.45 pF of sink gates; a replica error at cmc reaches the outputs divided by this ratio
xcsn outn cmc sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1  $ as xcsp
xswcm_n cmc rst cmref vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 12 kohm at ss_cold, presets cmc while rst holds the outputs at VCM
xswcm_p cmc rst_b cmref vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the NMOS to cancel its charge

* output branch replica, half of a half circuit
* Its sink is diode-connected through the cascode, so cmref is the gate voltage at which the sinks
* carry exactly what the sources leave over. The sense caps are preset to it every frame. Its
* mismatch against the OTA sets the output common mode in amplify, which an eighth-size replica
* left 12 to 24 mV off at ss_cold, so it is drawn at half size.
xrep_src rfold vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=144 l=2 nf=8 ad=20.88 as=26.1 pd=146.32 ps=182.9  $ six source units
xrep_in rfold vcm rtail vssa sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=32.16 ps=48.24  $ four input fingers, gate at VCM
xrep_tail rtail vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48  $ four tail units
xrep_pcas cmref vbpc rfold vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=1.5 nf=4 ad=23.2 as=34.8 pd=161.16 ps=241.74  $ four cascode fingers
xrep_ncas cmref vbnc rsink vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48  $ four cascode fingers
xrep_sink rsink cmref vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48  $ four sink fingers

* reference, beta multiplier with K = 4, 10 uA a branch at tt
xref_p1 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ PMOS unit, wide so that the sources saturate below 0.26 V at ff, 1.62 V, 85 C
xref_p2 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ PMOS unit
xref_n1 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ NMOS unit, LVT for headroom at 1.62 V
xref_n2 vbp vbn nr vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ four NMOS units
* The kit draws high_po only in fixed widths, so both resistors are the 1.41 um type, at the
* lengths that give the values of the former 1 um bodies (7.04 k and 8.45 k at tt) within 0.4%
* at every corner.
xrref nr vssa vssa sky130_fd_pr__res_high_po_1p41 l=29.5  $ about 7.0 kohm, sets the current and the OTA's gm

* start-up
* st stays high, and kicks current from vbp into vbn, until the reference pulls it low.
xst_pull st vssa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, about 1 uA
xst_sense st vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ overrides st_pull once vbn is up
xst_kick vbp st vbn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ start-up current into the NMOS diode

* cascode bias
* Each cascode gate comes from a stack that copies the device pair it biases: a triode device of
* the source's type and length under a diode of the cascode's type and length. The triode drop
* follows the source's overdrive over the corners, so the folded node sits 0.1 to 0.17 V
* above the source's saturation voltage and the rest of the supply goes to the cascode.
xcb_n1 vbpc vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ one NMOS unit
xcb_pa pbx vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ source copy in triode at four times the source's density
xcb_pb vbpc vbpc pbx vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode copy, four times the cascode's density
xcb_p2 vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ one PMOS unit
xcb_nc nbx vbnc vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ sink copy in triode, sinks keep 0.17 to 0.26 V of margin
xcb_nd vbnc vbnc nbx vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode copy

* bias detector
* A copy of the degenerated branch with 20% more resistance sinks more than the mirrored
* current until the reference passes about 75% of its operating value.
xok_p det vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ one PMOS unit
xok_n det vbn nd vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ as ref_n2
xrok nd vssa vssa sky130_fd_pr__res_high_po_1p41 l=35.6  $ 1.2 times xrref, heads included
xok_clr det st vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds det low before start-up
xok_i1n okb det vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic inverter
xok_i1p okb det vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ logic inverter
xok_i2n bias_ok okb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the sequencer input
xok_i2p bias_ok okb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the sequencer input

.ends resamp
