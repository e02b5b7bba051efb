* trimdac: 6-bit differential trim for the comp1 calibration pair

.subckt trimdac b5 b5_b b4 b4_b b3 b3_b b2 b2_b b1 b1_b b0 b0_b trimp trimn vref vssa

* trimp string, a bit at 0 shorts its segment
xtp vref trimp vssa sky130_fd_pr__res_high_po w=1 l=198 $ 64.7 k against 107.1 k below at mid code, which puts mid code at VCM
xfp trimp ptap6 vssa sky130_fd_pr__res_high_po w=1 l=182.9 $ 59.8 k, plus 47.3 k of rheostat and switches at mid code
* bit 0, 1 step
xrp0a ptap6 ptap5 vssa sky130_fd_pr__res_high_po w=1 l=16.7 $ 4 units in parallel, 1.45 k a step
xrp0b ptap6 ptap5 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrp0c ptap6 ptap5 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrp0d ptap6 ptap5 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xsp0 ptap6 b0_b ptap5 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ width scales inversely with the segment, so the on-resistance residue is a gain error
xdp0 ptap6 b0 ptap6 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ opposite gate, cancels the channel and overlap charge of the switch
* bit 1, 2 steps
xrp1a ptap5 ptap4 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrp1b ptap5 ptap4 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xsp1 ptap5 b1_b ptap4 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp1 ptap5 b1 ptap5 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit 2, 4 steps
xrp2a ptap4 ptap3 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xsp2 ptap4 b2_b ptap3 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2 ptap4 b2 ptap4 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 3, 8 steps
xrp3a ptap3 p3a vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrp3b p3a ptap2 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xsp3 ptap3 b3_b ptap2 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp3 ptap3 b3 ptap3 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 4, 16 steps
xrp4a ptap2 p4a vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrp4b p4a p4b vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrp4c p4b p4c vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrp4d p4c ptap1 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xsp4 ptap2 b4_b ptap1 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp4 ptap2 b4 ptap2 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 5, 32 steps
xrp5a ptap1 p5a vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrp5b p5a p5b vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrp5c p5b p5c vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrp5d p5c p5d vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrp5e p5d p5e vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrp5f p5e p5f vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrp5g p5f p5g vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrp5h p5g vssa vssa sky130_fd_pr__res_high_po w=1 l=16.7
xsp5 ptap1 b5_b vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp5 ptap1 b5 ptap1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trimn string, a bit at 1 shorts its segment
xtn vref trimn vssa sky130_fd_pr__res_high_po w=1 l=198
xfn trimn ntap6 vssa sky130_fd_pr__res_high_po w=1 l=182.9
* bit 0, 1 step
xrn0a ntap6 ntap5 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrn0b ntap6 ntap5 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrn0c ntap6 ntap5 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrn0d ntap6 ntap5 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xsn0 ntap6 b0 ntap5 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdn0 ntap6 b0_b ntap6 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bit 1, 2 steps
xrn1a ntap5 ntap4 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrn1b ntap5 ntap4 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xsn1 ntap5 b1 ntap4 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn1 ntap5 b1_b ntap5 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit 2, 4 steps
xrn2a ntap4 ntap3 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xsn2 ntap4 b2 ntap3 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn2 ntap4 b2_b ntap4 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 3, 8 steps
xrn3a ntap3 n3a vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrn3b n3a ntap2 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xsn3 ntap3 b3 ntap2 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn3 ntap3 b3_b ntap3 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 4, 16 steps
xrn4a ntap2 n4a vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrn4b n4a n4b vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrn4c n4b n4c vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrn4d n4c ntap1 vssa sky130_fd_pr__res_high_po w=1 l=16.7
xsn4 ntap2 b4 ntap1 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn4 ntap2 b4_b ntap2 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 5, 32 steps
xrn5a ntap1 n5a vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrn5b n5a n5b vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrn5c n5b n5c vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrn5d n5c n5d vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrn5e n5d n5e vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrn5f n5e n5f vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrn5g n5f n5g vssa sky130_fd_pr__res_high_po w=1 l=16.7
xrn5h n5g vssa vssa sky130_fd_pr__res_high_po w=1 l=16.7
xsn5 ntap1 b5 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn5 ntap1 b5_b ntap1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads, route to comp1 about 50 um
cwp trimp vssa 5f
cwn trimn vssa 5f
cwpt ptap6 vssa 2f
cwnt ntap6 vssa 2f

.ends trimdac
