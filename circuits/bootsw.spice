* bootsw: bootstrapped NMOS sampling switch, one per side

.subckt bootsw in out on on_b vdda vssa

* local edges
* The driver's outputs pass the rails by up to 40 mV at ff_hot right at each edge, so no device
* here is gated by them. Each goes through about 7 kohm of poly into 50 fF (0.4 ns), which keeps
* the ringing out and slows the edges that kick ctl, mid and the gate beyond the rails.
xron on ons vssa sky130_fd_pr__res_high_po_0p35 l=6
xcon ons vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xroff on_b off vssa sky130_fd_pr__res_high_po_0p35 l=6 $ same RC as ons, so the order of events is kept
xcoff off vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* sampling switch
* Its p-well sits in a deep n-well and follows the bottom plate, so the gate never sees more
* than the capacitor voltage against any terminal.
xsw out gate in bot sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 65 ohm into 4.4 pF

* bootstrap capacitor
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 520 fF, about 10 times the gate node

* precharge while off
xpc top gate vdda top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ n-well on the top plate, the highest node in both phases
xnb bot late_b vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate path from the top plate
xpg gate ctl top top sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpz ctl ons vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, so xpg is off before the gate discharges on the slow ons
xnz ctl ons bot vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bottom plate to the input, only while both ons and late are high
xtn1 in late tn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtn2 tn ons bot vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp1 in late_b tp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp2 tp off bot vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate discharge
xng1 gate vdda mid mid sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode in its own isolated p-well on its source
xng2 mid off vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom-plate timing
* late_b falls slowly after ons rises, so the bottom plate stays grounded until the gate has its
* charge, and rises one stage after ons falls, once the input path is open.
xdn late_b ons vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp late_b ons vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, grounds the bottom plate soon after xpg opens, so the top plate falls with the gate
xln late late_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp late late_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
xcl late_b vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, holds the bottom plate down until the gate has its charge
xclt late vssa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF, takes the kick of the bottom plate jumping to the input through xtn1

* deep n-well on VDDA under the two isolated p-wells
* The p-well junctions are estimated capacitors (0.38 fF/um2, 0.37 fF/um at zero bias), because
* the kit's pw2dn diode stalls the transient here. The stress bench checks that they never conduct.
cwsw bot vdda 26f $ switch p-well, 14 x 2.6 um
cwng mid vdda 8f $ cascode p-well, 3 x 2 um

* estimated wire loads
cwgate gate vssa 3f
cwtop top vssa 2f
cwbot bot vssa 2f
cwctl ctl vssa 5f
cwmid mid vssa 5f
cwout out vssa 5f
cwlate late_b vssa 2f
cwlt late vssa 10f
cwons ons vssa 3f
cwoff off vssa 3f

.ends bootsw
