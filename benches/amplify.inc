* Amplify-phase fixture of the settle and loop decks: resamp, both arrays and every block on the
* stage-1 top plates, driven through the converter's switch drivers.
* R0 is at 10 ns. Until R4 the amplify and input reset switches together hold the top plates at
* VCM, in place of sampling a zero input. At F8 each stage-1 group k moves to up (param gk = 1),
* dn (-1) or stays at mid (0). Amplify starts at R10. ngspice starts a transient from the sources'
* dc values, so these are the state at R0, or with held = 1 the amplify state for an operating point.
* resamp drives aoutp/aoutn and the arrays hang on xoutp/xoutn; the deck joins the two.

* on-chip decoupling, as in the converter
xdcm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrp1 vrefp1 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrn1 vrefn1 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrp2 vrefp2 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrn2 vrefn2 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vhi hi 0 {vdd}
vlo lo 0 0

* sequencer outputs, 100 ps edges
vamp eamp 0 dc {vdd} pwl(0 {vdd} 50n {vdd} 50.1n 0 110n 0 110.1n {vdd})
vrstin erstin 0 dc {vdd*(1-held)} pwl(0 {vdd} 105n {vdd} 105.1n 0)
vrst erst 0 dc {vdd*(1-held)} pwl(0 {vdd} 110n {vdd} 110.1n 0)
vs1m1 es1m1 0 dc {vdd*(1-held*abs(g1))} pwl(0 {vdd} 95n {vdd} 95.1n {vdd*(1-abs(g1))})
vs1u1 es1u1 0 dc {vdd*held*max(g1,0)} pwl(0 0 95n 0 95.1n {vdd*max(g1,0)})
vs1d1 es1d1 0 dc {vdd*held*max(-g1,0)} pwl(0 0 95n 0 95.1n {vdd*max(-g1,0)})
vs1m2 es1m2 0 dc {vdd*(1-held*abs(g2))} pwl(0 {vdd} 95n {vdd} 95.1n {vdd*(1-abs(g2))})
vs1u2 es1u2 0 dc {vdd*held*max(g2,0)} pwl(0 0 95n 0 95.1n {vdd*max(g2,0)})
vs1d2 es1d2 0 dc {vdd*held*max(-g2,0)} pwl(0 0 95n 0 95.1n {vdd*max(-g2,0)})
vs1m3 es1m3 0 dc {vdd*(1-held*abs(g3))} pwl(0 {vdd} 95n {vdd} 95.1n {vdd*(1-abs(g3))})
vs1u3 es1u3 0 dc {vdd*held*max(g3,0)} pwl(0 0 95n 0 95.1n {vdd*max(g3,0)})
vs1d3 es1d3 0 dc {vdd*held*max(-g3,0)} pwl(0 0 95n 0 95.1n {vdd*max(-g3,0)})
vs1m4 es1m4 0 dc {vdd*(1-held*abs(g4))} pwl(0 {vdd} 95n {vdd} 95.1n {vdd*(1-abs(g4))})
vs1u4 es1u4 0 dc {vdd*held*max(g4,0)} pwl(0 0 95n 0 95.1n {vdd*max(g4,0)})
vs1d4 es1d4 0 dc {vdd*held*max(-g4,0)} pwl(0 0 95n 0 95.1n {vdd*max(-g4,0)})
vs1m5 es1m5 0 dc {vdd*(1-held*abs(g5))} pwl(0 {vdd} 95n {vdd} 95.1n {vdd*(1-abs(g5))})
vs1u5 es1u5 0 dc {vdd*held*max(g5,0)} pwl(0 0 95n 0 95.1n {vdd*max(g5,0)})
vs1d5 es1d5 0 dc {vdd*held*max(-g5,0)} pwl(0 0 95n 0 95.1n {vdd*max(-g5,0)})
vcfa ecfa 0 dc {vdd*held} pwl(0 0 110n 0 110.1n {vdd})
vcfv ecfv 0 dc {vdd*(1-held)} pwl(0 {vdd} 110n {vdd} 110.1n 0)

* stage 2 finishes the previous conversion (decisions 1 0 1 0 1) and returns to VCM at F5
vs2t es2t 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 5.1n 0 65n 0 65.1n {vdd})
vs2k es2k 0 dc {vdd*held} pwl(0 0 110n 0 110.1n {vdd})
vs2r es2r 0 dc {vdd*(1-held)} pwl(0 {vdd} 110n {vdd} 110.1n 0)
vs2m1 es2m1 0 dc {vdd*(1-held)} pwl(0 {vdd} 15n {vdd} 15.1n 0 65n 0 65.1n {vdd} 110n {vdd} 110.1n 0)
vs2m2 es2m2 0 dc {vdd*(1-held)} pwl(0 {vdd} 25n {vdd} 25.1n 0 65n 0 65.1n {vdd} 110n {vdd} 110.1n 0)
vs2m3 es2m3 0 dc {vdd*(1-held)} pwl(0 {vdd} 35n {vdd} 35.1n 0 65n 0 65.1n {vdd} 110n {vdd} 110.1n 0)
vs2m4 es2m4 0 dc {vdd*(1-held)} pwl(0 {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 110n {vdd} 110.1n 0)
vs2m5 es2m5 0 dc {vdd*(1-held)} pwl(0 {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 110n {vdd} 110.1n 0)
vs2d1 es2d1 0 dc 0 pwl(0 0 15n 0 15.1n {vdd} 65n {vdd} 65.1n 0)
vs2u2 es2u2 0 dc 0 pwl(0 0 25n 0 25.1n {vdd} 65n {vdd} 65.1n 0)
vs2d3 es2d3 0 dc 0 pwl(0 0 35n 0 35.1n {vdd} 65n {vdd} 65.1n 0)
vs2u4 es2u4 0 dc 0 pwl(0 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0)
vs2d5 es2d5 0 dc 0 pwl(0 0 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0)

* switch drivers, sized as in the converter
xdamp eamp amp amp_b vdda vssa drv wn=2
xdrstin erstin rstin rstin_b vdda vssa drv wn=2
xdrst erst rst rst_b vdda vssa drv wn=2
xds1m1 es1m1 s1m1 s1m1_b vdda vssa drv wn=1
xds1u1 es1u1 s1u1 s1u1_b vdda vssa drv wn=1
xds1d1 es1d1 s1d1 s1d1_b vdda vssa drv wn=1
xds1m2 es1m2 s1m2 s1m2_b vdda vssa drv wn=1
xds1u2 es1u2 s1u2 s1u2_b vdda vssa drv wn=1
xds1d2 es1d2 s1d2 s1d2_b vdda vssa drv wn=1
xds1m3 es1m3 s1m3 s1m3_b vdda vssa drv wn=1
xds1u3 es1u3 s1u3 s1u3_b vdda vssa drv wn=1
xds1d3 es1d3 s1d3 s1d3_b vdda vssa drv wn=1
xds1m4 es1m4 s1m4 s1m4_b vdda vssa drv wn=1
xds1u4 es1u4 s1u4 s1u4_b vdda vssa drv wn=1
xds1d4 es1d4 s1d4 s1d4_b vdda vssa drv wn=1
xds1m5 es1m5 s1m5 s1m5_b vdda vssa drv wn=1
xds1u5 es1u5 s1u5 s1u5_b vdda vssa drv wn=1
xds1d5 es1d5 s1d5 s1d5_b vdda vssa drv wn=1
xdcfa ecfa cfa cfa_b vdda vssa drv wn=2
xdcfv ecfv cfv cfv_b vdda vssa drv wn=1
xds2t es2t s2t s2t_b vdda vssa drv wn=1
xds2k es2k s2k s2k_b vdda vssa drv wn=2
xds2r es2r s2r s2r_b vdda vssa drv wn=1
xds2cm es2r s2cm s2cm_b vdda vssa drv wn=1
xds2m1 es2m1 s2m1 s2m1_b vdda vssa drv wn=1
xds2m2 es2m2 s2m2 s2m2_b vdda vssa drv wn=1
xds2m3 es2m3 s2m3 s2m3_b vdda vssa drv wn=1
xds2m4 es2m4 s2m4 s2m4_b vdda vssa drv wn=1
xds2m5 es2m5 s2m5 s2m5_b vdda vssa drv wn=1
xds2d1 es2d1 s2d1 s2d1_b vdda vssa drv wn=1
xds2u2 es2u2 s2u2 s2u2_b vdda vssa drv wn=1
xds2d3 es2d3 s2d3 s2d3_b vdda vssa drv wn=1
xds2u4 es2u4 s2u4 s2u4_b vdda vssa drv wn=1
xds2d5 es2d5 s2d5 s2d5_b vdda vssa drv wn=1

* residue amplifier and its two arrays
xamp topp topn aoutp aoutn vcm amp amp_b rstin rstin_b rst rst_b bias_ok vdda vssa resamp
xdac1 topp topn xoutp xoutn vrefp1 vrefn1 vcm
+ s1u1 s1u1_b s1u2 s1u2_b s1u3 s1u3_b s1u4 s1u4_b s1u5 s1u5_b
+ s1d1 s1d1_b s1d2 s1d2_b s1d3 s1d3_b s1d4 s1d4_b s1d5 s1d5_b
+ s1m1 s1m1_b s1m2 s1m2_b s1m3 s1m3_b s1m4 s1m4_b s1m5 s1m5_b cfa cfa_b cfv cfv_b vdda vssa cdac1
xdac2 t2p t2n xoutn xoutp vrefp2 vrefn2 vcm s2t s2t_b s2k s2k_b
+ lo hi s2u2 s2u2_b lo hi s2u4 s2u4_b lo hi s2d1 s2d1_b lo hi s2d3 s2d3_b lo hi s2d5 s2d5_b
+ s2m1 s2m1_b s2m2 s2m2_b s2m3 s2m3_b s2m4 s2m4_b s2m5 s2m5_b s2r s2r_b lo hi s2cm s2cm_b vdda vssa cdac2
xcmp2 t2p t2n lo c2out c2out_b vdda vssa comp2

* the rest of the top-plate load: bootstrapped switches off on a VCM input, calibration switch off,
* comp1 in reset with its trim at mid code
vin ins 0 {vcm}
rinp ins inp 50
rinn ins inn 50
xbsp inp topp lo hi vdda vssa bootsw
xbsn inn topn lo hi vdda vssa bootsw
xcal topp topn vcm lo hi vdda vssa calsw
xcmp1 topp topn trimp trimn lo c1out c1out_b vdda vssa comp1
xtrim hi lo lo hi lo hi lo hi lo hi lo hi trimp trimn vrefp1 vssa trimdac
