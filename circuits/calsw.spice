* calsw: calibration switch pair, VCM onto both stage-1 top plates

.subckt calsw topp topn vcm on on_b vdda vssa

* P side
xnp topp on vcm vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sized at ss_cold, where the gate is weakest at VCM: about 1.1 k, 4.9 pF settles in 40 ns
xpp topp on_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal width, so the two channel charges roughly cancel

* N side, identical so that injection and leakage are common mode
xnn topn on vcm vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpn topn on_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads
cwp topp vssa 5f
cwn topn vssa 5f
cwv vcm vssa 5f

.ends calsw
