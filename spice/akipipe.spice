* akipipe channel top
* The deck that includes this file must define the model akipipe_ctrl_model (d_cosim of
* build/rtl/akipipe_ctrl_cosim with delay=0.3n), because only a deck's own lines get the project root.

.subckt akipipe VINP VINN VREFP VREFN IREF CLK EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDD VSS

* sampling
Xsample_p VINP BUSP TOPP VCM1 CLK ARM GATEP VDD VSS sample_switch
Xsample_n VINN BUSN TOPN VCM1 CLK ARM GATEN VDD VSS sample_switch

* stage one
Xcdac1 TOPP TOPN BUSP BUSN GATEP GATEN UP1_3 UP1_2 UP1_1 UP1_0 DN1_3 DN1_2 DN1_1 DN1_0 ARM
+ VREFP VREFN VDD VSS cdac1
Xcomp1 TOPN TOPP CLKC1 CMP1 CMP1_B RDY1 VDD VSS comparator

* residue amplifier and window
Xamp TOPN TOPP TOP2N TOP2P WIN RST2 VBN VBNC VBP VBPC VCM2 VDD VSS AMPCM AMPCM residue_amp
Xwindow GO WIN DONE PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBW VBP VBPC VBNC VDD VSS window_gen

* stage two
Xcdac2 TOP2P TOP2N UP2_6 UP2_5 UP2_4 UP2_3 UP2_2 UP2_1 DN2_6 DN2_5 DN2_4 DN2_3 DN2_2 DN2_1
+ RST2 VCM2 VREFP VREFN VDD VSS cdac2
Xcomp2 TOP2N TOP2P CLKC2 CMP2 CMP2_B RDY2 VDD VSS comparator

* bias
Xbias IREF HOLD PD VBN VBNC VBP VBPC VBW VCM1 VCM2 VREFP VDD VSS bias

* conversion control
* Input bridges and d_cosim together carry the logic's slow-corner delay of 0.8 ns, so DAC
* settling is never left to them.
Alogic_in [CLK EN RDY1 CMP1 RDY2 CMP2 DONE] [d_clk d_en d_rdy1 d_cmp1 d_rdy2 d_cmp2 d_done]
+ akipipe_logic_in
Alogic [d_clk d_en d_rdy1 d_cmp1 d_rdy2 d_cmp2 d_done]
+ [d_arm d_clkc1 d_up1_3 d_up1_2 d_up1_1 d_up1_0 d_dn1_3 d_dn1_2 d_dn1_1 d_dn1_0
+  d_go d_rst2 d_clkc2 d_up2_6 d_up2_5 d_up2_4 d_up2_3 d_up2_2 d_up2_1
+  d_dn2_6 d_dn2_5 d_dn2_4 d_dn2_3 d_dn2_2 d_dn2_1 d_hold_b d_pd
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid]
+ akipipe_ctrl_model
Alogic_out [d_arm d_clkc1 d_up1_3 d_up1_2 d_up1_1 d_up1_0 d_dn1_3 d_dn1_2 d_dn1_1 d_dn1_0
+  d_go d_rst2 d_clkc2 d_up2_6 d_up2_5 d_up2_4 d_up2_3 d_up2_2 d_up2_1
+  d_dn2_6 d_dn2_5 d_dn2_4 d_dn2_3 d_dn2_2 d_dn2_1 d_pd
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid]
+ [ARM CLKC1 UP1_3 UP1_2 UP1_1 UP1_0 DN1_3 DN1_2 DN1_1 DN1_0
+  GO RST2 CLKC2 UP2_6 UP2_5 UP2_4 UP2_3 UP2_2 UP2_1
+  DN2_6 DN2_5 DN2_4 DN2_3 DN2_2 DN2_1 PD
+  DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID] akipipe_logic_out
* HOLD leaves the co-simulation inverted (see rtl/akipipe_ctrl_cosim.sv).
Alogic_hold [d_hold_b] [HOLD] akipipe_logic_inverted
.model akipipe_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n
.model akipipe_logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
+ input_load=0
.model akipipe_logic_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd} t_rise=100p t_fall=100p
+ input_load=0

* wire loads between blocks
Cwarm ARM VSS 25f
Cwtopp TOPP VSS 8f
Cwtopn TOPN VSS 8f
Cwtop2p TOP2P VSS 8f
Cwtop2n TOP2N VSS 8f
Cwvcm1 VCM1 VSS 20f
Cwvcm2 VCM2 VSS 20f
Cwgo GO VSS 5f
Cwwin WIN VSS 10f
Cwdone DONE VSS 5f
Cwrst2 RST2 VSS 15f
Cwclkc1 CLKC1 VSS 5f
Cwclkc2 CLKC2 VSS 5f
Cwrdy1 RDY1 VSS 5f
Cwrdy2 RDY2 VSS 5f
Cwcmp1 CMP1 VSS 5f
Cwcmp2 CMP2 VSS 5f
Cwvbn VBN VSS 20f
Cwvbnc VBNC VSS 20f
Cwvbp VBP VSS 20f
Cwvbpc VBPC VSS 20f
Cwvbw VBW VSS 20f

.ends akipipe
