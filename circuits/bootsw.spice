* bootsw: bootstrapped NMOS sampling switch, one per side

.subckt bootsw in out on on_b vdda vssa

* sampling switch
xsw out gate in vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 60 ohm into 4.4 pF, 0.3 ns tracking constant

* bootstrap capacitor, bottom plate on the input side
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 295 fF, about 6 times the gate node, so the gate sits 0.85 VDDA above the input

* charge the capacitor to VDDA while off
xpc top gate vdda top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ n-well on the top plate, which is the highest node in both phases
xnb bot on_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* connect the capacitor between input and gate while on
xni bot gate in vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the bottom plate to the input within 1 ns
xpg gate ctl top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the gate node, about 50 fF, in well under 1 ns

* control of xpg: VDDA while off, follows the bottom plate while on
xpz ctl on vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnz ctl on bot vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls ctl to the grounded bottom plate first, which starts the boost

* gate discharge while off
xng1 gate vdda mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode keeps xng2 within VDDA of stress while the gate is boosted
xng2 mid on_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the switch in about 0.1 ns

* estimated wire loads
cwgate gate vssa 3f
cwtop top vssa 2f
cwbot bot vssa 2f
cwctl ctl vssa 1f
cwout out vssa 5f

.ends bootsw
