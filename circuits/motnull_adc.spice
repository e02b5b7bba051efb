* Motnull ADC top level
* The sequencer model is the deck's (.model motnull_seq d_cosim ...), because its library path is only known there.
.subckt motnull_adc vdda vssa vddd vssd inp inn vrefp1 vrefn1 vrefp2 vrefn2 vcm clk rst_n cal_start trim_load
+ trim_in11 trim_in10 trim_in9 trim_in8 trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ status11 status10 status9 status8 status7 status6 status5 status4 status3 status2 status1 status0 trim_flag

* sampling
xbsp inp topp samp samp_b vdda vssa bootsw
xbsn inn topn samp samp_b vdda vssa bootsw
xcal topp topn vcm cal cal_b vdda vssa calsw

* stage 1
xdac1 topp topn aoutp aoutn vrefp1 vrefn1 vcm
+ s1_up1 s1_up1_b s1_up2 s1_up2_b s1_up3 s1_up3_b s1_up4 s1_up4_b s1_up5 s1_up5_b
+ s1_dn1 s1_dn1_b s1_dn2 s1_dn2_b s1_dn3 s1_dn3_b s1_dn4 s1_dn4_b s1_dn5 s1_dn5_b
+ s1_mid1 s1_mid1_b s1_mid2 s1_mid2_b s1_mid3 s1_mid3_b s1_mid4 s1_mid4_b s1_mid5 s1_mid5_b
+ cf_amp cf_amp_b cf_vcm cf_vcm_b vdda vssa cdac1
xcmp1 topp topn trimp trimn clk1 c1out c1out_b vdda vssa comp1
xtrim trim5 trim5_b trim4 trim4_b trim3 trim3_b trim2 trim2_b trim1 trim1_b trim0 trim0_b trimp trimn vrefp1 vssa trimdac

* residue amplifier
xamp topp topn aoutp aoutn vcm amp amp_b rstin rstin_b rst rst_b bias_ok vdda vssa resamp

* stage 2: its P bottoms sample the OTA's N output, because bottom-plate sampling inverts
xdac2 t2p t2n aoutn aoutp vrefp2 vrefn2 vcm s2_top s2_top_b s2_trk s2_trk_b
+ s2_up1 s2_up1_b s2_up2 s2_up2_b s2_up3 s2_up3_b s2_up4 s2_up4_b s2_up5 s2_up5_b
+ s2_dn1 s2_dn1_b s2_dn2 s2_dn2_b s2_dn3 s2_dn3_b s2_dn4 s2_dn4_b s2_dn5 s2_dn5_b
+ s2_mid1 s2_mid1_b s2_mid2 s2_mid2_b s2_mid3 s2_mid3_b s2_mid4 s2_mid4_b s2_mid5 s2_mid5_b
+ s2_rest s2_rest_b s2_cal s2_cal_b s2_calmid s2_calmid_b vdda vssa cdac2
xcmp2 t2p t2n clk2 c2out c2out_b vdda vssa comp2

* clocks
xclk clk clkb en1 en2 clk1 clk2 vdda vssa clkbuf

* reference and VCM decoupling, 20 pF each
xdrp1 vrefp1 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrn1 vrefn1 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrp2 vrefp2 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdrn2 vrefn2 vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdcm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* sequencer, behind bridges. Inputs and outputs each carry 1.5 ns, the routed block's budget.
ainclk [clkb] [d_clk] bridge_fast
ainrst [rst_n bias_ok cal_start trim_load] [d_rst_n d_bias_ok d_cal_start d_trim_load] bridge_fast
aincmp [c1out c2out] [d_comp1 d_comp2] bridge_slow
aintrim [trim_in11 trim_in10 trim_in9 trim_in8 trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0]
+ [d_ti11 d_ti10 d_ti9 d_ti8 d_ti7 d_ti6 d_ti5 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0] bridge_fast
aseq [d_clk d_rst_n d_comp1 d_comp2 d_bias_ok d_cal_start d_trim_load
+ d_ti11 d_ti10 d_ti9 d_ti8 d_ti7 d_ti6 d_ti5 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0]
+ [q_samp q_cal q_s1_up1 q_s1_up2 q_s1_up3 q_s1_up4 q_s1_up5 q_s1_dn1 q_s1_dn2 q_s1_dn3 q_s1_dn4 q_s1_dn5
+ q_s1_mid1 q_s1_mid2 q_s1_mid3 q_s1_mid4 q_s1_mid5 q_cf_amp q_cf_vcm q_en1 q_amp q_rstin q_rst
+ q_s2_top q_s2_trk q_s2_up1 q_s2_up2 q_s2_up3 q_s2_up4 q_s2_up5 q_s2_dn1 q_s2_dn2 q_s2_dn3 q_s2_dn4 q_s2_dn5
+ q_s2_mid1 q_s2_mid2 q_s2_mid3 q_s2_mid4 q_s2_mid5 q_s2_rest q_s2_cal q_s2_calmid q_en2
+ q_trim5 q_trim4 q_trim3 q_trim2 q_trim1 q_trim0
+ q_dout9 q_dout8 q_dout7 q_dout6 q_dout5 q_dout4 q_dout3 q_dout2 q_dout1 q_dout0 q_dvalid
+ q_st11 q_st10 q_st9 q_st8 q_st7 q_st6 q_st5 q_st4 q_st3 q_st2 q_st1 q_st0 q_trim_flag q_spare] motnull_seq
aoutsw [q_samp q_cal q_s1_up1 q_s1_up2 q_s1_up3 q_s1_up4 q_s1_up5 q_s1_dn1 q_s1_dn2 q_s1_dn3 q_s1_dn4 q_s1_dn5
+ q_s1_mid1 q_s1_mid2 q_s1_mid3 q_s1_mid4 q_s1_mid5 q_cf_amp q_cf_vcm q_en1 q_amp q_rstin q_rst
+ q_s2_top q_s2_trk q_s2_up1 q_s2_up2 q_s2_up3 q_s2_up4 q_s2_up5 q_s2_dn1 q_s2_dn2 q_s2_dn3 q_s2_dn4 q_s2_dn5
+ q_s2_mid1 q_s2_mid2 q_s2_mid3 q_s2_mid4 q_s2_mid5 q_s2_rest q_s2_cal q_s2_calmid q_en2
+ q_trim5 q_trim4 q_trim3 q_trim2 q_trim1 q_trim0]
+ [e_samp e_cal e_s1_up1 e_s1_up2 e_s1_up3 e_s1_up4 e_s1_up5 e_s1_dn1 e_s1_dn2 e_s1_dn3 e_s1_dn4 e_s1_dn5
+ e_s1_mid1 e_s1_mid2 e_s1_mid3 e_s1_mid4 e_s1_mid5 e_cf_amp e_cf_vcm e_en1 e_amp e_rstin e_rst
+ e_s2_top e_s2_trk e_s2_up1 e_s2_up2 e_s2_up3 e_s2_up4 e_s2_up5 e_s2_dn1 e_s2_dn2 e_s2_dn3 e_s2_dn4 e_s2_dn5
+ e_s2_mid1 e_s2_mid2 e_s2_mid3 e_s2_mid4 e_s2_mid5 e_s2_rest e_s2_cal e_s2_calmid e_en2
+ e_trim5 e_trim4 e_trim3 e_trim2 e_trim1 e_trim0] bridge_out
aoutd [q_dout9 q_dout8 q_dout7 q_dout6 q_dout5 q_dout4 q_dout3 q_dout2 q_dout1 q_dout0 q_dvalid
+ q_st11 q_st10 q_st9 q_st8 q_st7 q_st6 q_st5 q_st4 q_st3 q_st2 q_st1 q_st0 q_trim_flag]
+ [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ status11 status10 status9 status8 status7 status6 status5 status4 status3 status2 status1 status0 trim_flag] bridge_out
.model bridge_fast adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model bridge_slow adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1.5n fall_delay=1.5n)
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)

* switch drivers, one per sequencer output
xd_samp e_samp samp samp_b vdda vssa drv wn=1
xd_cal e_cal cal cal_b vdda vssa drv wn=1
xd_s1u1 e_s1_up1 s1_up1 s1_up1_b vdda vssa drv wn=1
xd_s1u2 e_s1_up2 s1_up2 s1_up2_b vdda vssa drv wn=1
xd_s1u3 e_s1_up3 s1_up3 s1_up3_b vdda vssa drv wn=1
xd_s1u4 e_s1_up4 s1_up4 s1_up4_b vdda vssa drv wn=1
xd_s1u5 e_s1_up5 s1_up5 s1_up5_b vdda vssa drv wn=1
xd_s1d1 e_s1_dn1 s1_dn1 s1_dn1_b vdda vssa drv wn=1
xd_s1d2 e_s1_dn2 s1_dn2 s1_dn2_b vdda vssa drv wn=1
xd_s1d3 e_s1_dn3 s1_dn3 s1_dn3_b vdda vssa drv wn=1
xd_s1d4 e_s1_dn4 s1_dn4 s1_dn4_b vdda vssa drv wn=1
xd_s1d5 e_s1_dn5 s1_dn5 s1_dn5_b vdda vssa drv wn=1
xd_s1m1 e_s1_mid1 s1_mid1 s1_mid1_b vdda vssa drv wn=1
xd_s1m2 e_s1_mid2 s1_mid2 s1_mid2_b vdda vssa drv wn=1
xd_s1m3 e_s1_mid3 s1_mid3 s1_mid3_b vdda vssa drv wn=1
xd_s1m4 e_s1_mid4 s1_mid4 s1_mid4_b vdda vssa drv wn=1
xd_s1m5 e_s1_mid5 s1_mid5 s1_mid5_b vdda vssa drv wn=1
xd_cfa e_cf_amp cf_amp cf_amp_b vdda vssa drv wn=2
xd_cfv e_cf_vcm cf_vcm cf_vcm_b vdda vssa drv wn=1
xd_en1 e_en1 en1 en1_b vdda vssa drv wn=1
xd_amp e_amp amp amp_b vdda vssa drv wn=2
xd_rstin e_rstin rstin rstin_b vdda vssa drv wn=2
xd_rst e_rst rst rst_b vdda vssa drv wn=2
xd_s2t e_s2_top s2_top s2_top_b vdda vssa drv wn=1
xd_s2k e_s2_trk s2_trk s2_trk_b vdda vssa drv wn=2
xd_s2u1 e_s2_up1 s2_up1 s2_up1_b vdda vssa drv wn=1
xd_s2u2 e_s2_up2 s2_up2 s2_up2_b vdda vssa drv wn=1
xd_s2u3 e_s2_up3 s2_up3 s2_up3_b vdda vssa drv wn=1
xd_s2u4 e_s2_up4 s2_up4 s2_up4_b vdda vssa drv wn=1
xd_s2u5 e_s2_up5 s2_up5 s2_up5_b vdda vssa drv wn=1
xd_s2d1 e_s2_dn1 s2_dn1 s2_dn1_b vdda vssa drv wn=1
xd_s2d2 e_s2_dn2 s2_dn2 s2_dn2_b vdda vssa drv wn=1
xd_s2d3 e_s2_dn3 s2_dn3 s2_dn3_b vdda vssa drv wn=1
xd_s2d4 e_s2_dn4 s2_dn4 s2_dn4_b vdda vssa drv wn=1
xd_s2d5 e_s2_dn5 s2_dn5 s2_dn5_b vdda vssa drv wn=1
xd_s2m1 e_s2_mid1 s2_mid1 s2_mid1_b vdda vssa drv wn=1
xd_s2m2 e_s2_mid2 s2_mid2 s2_mid2_b vdda vssa drv wn=1
xd_s2m3 e_s2_mid3 s2_mid3 s2_mid3_b vdda vssa drv wn=1
xd_s2m4 e_s2_mid4 s2_mid4 s2_mid4_b vdda vssa drv wn=1
xd_s2m5 e_s2_mid5 s2_mid5 s2_mid5_b vdda vssa drv wn=1
xd_s2r e_s2_rest s2_rest s2_rest_b vdda vssa drv wn=1
xd_s2c e_s2_cal s2_cal s2_cal_b vdda vssa drv wn=1
xd_s2cm e_s2_calmid s2_calmid s2_calmid_b vdda vssa drv wn=1
xd_en2 e_en2 en2 en2_b vdda vssa drv wn=1
xd_tr5 e_trim5 trim5 trim5_b vdda vssa drv wn=1
xd_tr4 e_trim4 trim4 trim4_b vdda vssa drv wn=1
xd_tr3 e_trim3 trim3 trim3_b vdda vssa drv wn=1
xd_tr2 e_trim2 trim2 trim2_b vdda vssa drv wn=1
xd_tr1 e_trim1 trim1 trim1_b vdda vssa drv wn=1
xd_tr0 e_trim0 trim0 trim0_b vdda vssa drv wn=1
.ends motnull_adc
