* trimdac: 6-bit differential trim for the comp1 calibration pair

.subckt trimdac b5 b5_b b4 b4_b b3 b3_b b2 b2_b b1 b1_b b0 b0_b trimp trimn vref vssa

* trimp string: a bit at 0 shorts its lower segment, a bit at 1 its upper one

* upper rheostat, PMOS switches in a well on vref
* Its segments mirror the lower rheostat, so each string keeps the same total at every code and
* the common mode stays on VCM. The LSB switch, the widest, sits at vref where its gate drive is
* highest. The bit 3 to 5 switches are wider than the ratio because they sit about 0.3 V lower,
* and this keeps their share of on-resistance close to that of the low-order bits.
xrhp0a vref hp1 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhp0b vref hp1 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhp0c vref hp1 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhp0d vref hp1 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xshp0 vref b0_b hp1 vref sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ width inversely proportional to the segment
xdhp0 hp1 b0 hp1 vref sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ opposite gate, takes back the channel and overlap charge that the switch releases toward the output
xrhp1a hp1 hp2 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhp1b hp1 hp2 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xshp1 hp1 b1_b hp2 vref sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdhp1 hp2 b1 hp2 vref sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrhp2a hp2 hp3 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xshp2 hp2 b2_b hp3 vref sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdhp2 hp3 b2 hp3 vref sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrhp3a hp3 rhp3a vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhp3b rhp3a hp4 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xshp3 hp3 b3_b hp4 vref sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdhp3 hp4 b3 hp4 vref sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xrhp4a hp4 rhp4a vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhp4b rhp4a rhp4b vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhp4c rhp4b rhp4c vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhp4d rhp4c hp5 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xshp4 hp4 b4_b hp5 vref sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdhp4 hp5 b4 hp5 vref sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrhp5a hp5 rhp5a vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhp5b rhp5a rhp5b vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhp5c rhp5b rhp5c vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhp5d rhp5c rhp5d vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhp5e rhp5d rhp5e vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhp5f rhp5e rhp5f vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhp5g rhp5f rhp5g vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhp5h rhp5g hp6 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xshp5 hp5 b5_b hp6 vref sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xdhp5 hp6 b5 hp6 vref sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58

* fixed arms, which put mid code at 0.6235 VREFP1 = VCM
xtp hp6 trimp vssa sky130_fd_pr__res_high_po w=1 l=147.4
xfp trimp lp6 vssa sky130_fd_pr__res_high_po w=1 l=281

* lower rheostat, NMOS switches
xrlp0a lp6 lp5 vssa sky130_fd_pr__res_high_po w=1 l=5.64 $ 4 units in parallel, 553 ohm a step
xrlp0b lp6 lp5 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrlp0c lp6 lp5 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrlp0d lp6 lp5 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xslp0 lp6 b0_b lp5 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ width inversely proportional to the segment, so the on-resistance residue is a gain error
xdlp0 lp6 b0 lp6 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrlp1a lp5 lp4 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrlp1b lp5 lp4 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xslp1 lp5 b1_b lp4 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdlp1 lp5 b1 lp5 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrlp2a lp4 lp3 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xslp2 lp4 b2_b lp3 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdlp2 lp4 b2 lp4 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrlp3a lp3 rlp3a vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrlp3b rlp3a lp2 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xslp3 lp3 b3_b lp2 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdlp3 lp3 b3 lp3 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrlp4a lp2 rlp4a vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrlp4b rlp4a rlp4b vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrlp4c rlp4b rlp4c vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrlp4d rlp4c lp1 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xslp4 lp2 b4_b lp1 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlp4 lp2 b4 lp2 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrlp5a lp1 rlp5a vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrlp5b rlp5a rlp5b vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrlp5c rlp5b rlp5c vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrlp5d rlp5c rlp5d vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrlp5e rlp5d rlp5e vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrlp5f rlp5e rlp5f vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrlp5g rlp5f rlp5g vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrlp5h rlp5g vssa vssa sky130_fd_pr__res_high_po w=1 l=5.64
xslp5 lp1 b5_b vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdlp5 lp1 b5 lp1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trimn string: a bit at 1 shorts its lower segment, a bit at 0 its upper one

* upper rheostat
xrhn0a vref hn1 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhn0b vref hn1 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhn0c vref hn1 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhn0d vref hn1 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xshn0 vref b0 hn1 vref sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xdhn0 hn1 b0_b hn1 vref sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrhn1a hn1 hn2 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhn1b hn1 hn2 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xshn1 hn1 b1 hn2 vref sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdhn1 hn2 b1_b hn2 vref sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrhn2a hn2 hn3 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xshn2 hn2 b2 hn3 vref sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdhn2 hn3 b2_b hn3 vref sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrhn3a hn3 rhn3a vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhn3b rhn3a hn4 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xshn3 hn3 b3 hn4 vref sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdhn3 hn4 b3_b hn4 vref sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xrhn4a hn4 rhn4a vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhn4b rhn4a rhn4b vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhn4c rhn4b rhn4c vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhn4d rhn4c hn5 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xshn4 hn4 b4 hn5 vref sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdhn4 hn5 b4_b hn5 vref sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrhn5a hn5 rhn5a vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhn5b rhn5a rhn5b vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhn5c rhn5b rhn5c vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhn5d rhn5c rhn5d vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhn5e rhn5d rhn5e vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhn5f rhn5e rhn5f vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhn5g rhn5f rhn5g vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrhn5h rhn5g hn6 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xshn5 hn5 b5 hn6 vref sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xdhn5 hn6 b5_b hn6 vref sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58

* fixed arms
xtn hn6 trimn vssa sky130_fd_pr__res_high_po w=1 l=147.4
xfn trimn ln6 vssa sky130_fd_pr__res_high_po w=1 l=281

* lower rheostat, NMOS switches
xrln0a ln6 ln5 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrln0b ln6 ln5 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrln0c ln6 ln5 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrln0d ln6 ln5 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xsln0 ln6 b0 ln5 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdln0 ln6 b0_b ln6 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrln1a ln5 ln4 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrln1b ln5 ln4 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xsln1 ln5 b1 ln4 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdln1 ln5 b1_b ln5 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrln2a ln4 ln3 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xsln2 ln4 b2 ln3 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdln2 ln4 b2_b ln4 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrln3a ln3 rln3a vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrln3b rln3a ln2 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xsln3 ln3 b3 ln2 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdln3 ln3 b3_b ln3 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrln4a ln2 rln4a vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrln4b rln4a rln4b vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrln4c rln4b rln4c vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrln4d rln4c ln1 vssa sky130_fd_pr__res_high_po w=1 l=5.64
xsln4 ln2 b4 ln1 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdln4 ln2 b4_b ln2 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrln5a ln1 rln5a vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrln5b rln5a rln5b vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrln5c rln5b rln5c vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrln5d rln5c rln5d vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrln5e rln5d rln5e vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrln5f rln5e rln5f vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrln5g rln5f rln5g vssa sky130_fd_pr__res_high_po w=1 l=5.64
xrln5h rln5g vssa vssa sky130_fd_pr__res_high_po w=1 l=5.64
xsln5 ln1 b5 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdln5 ln1 b5_b ln1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads, route to comp1 about 50 um
cwp trimp vssa 5f
cwn trimn vssa 5f
cwpl lp6 vssa 2f
cwnl ln6 vssa 2f
cwph hp6 vssa 2f
cwnh hn6 vssa 2f

.ends trimdac
