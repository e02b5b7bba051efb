* Switch driver, VDDA inverter pair between a sequencer output and its switches
.subckt drv in out out_b vdda vssa wn=1
* wn is chosen per use from the gate load: 1 um up to about 100 fF a phase, 4 um for the 40 um Cf switches
xp1 out_b in vdda vdda sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58} $ twice wn for equal edges
xn1 out_b in vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ drives the PMOS half of the gates
xp2 out out_b vdda vdda sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58}
xn2 out out_b vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ drives the NMOS half
cwb out_b vssa 5f $ wire to the switches, estimate
cwo out vssa 5f $ wire to the switches, estimate
.ends drv
