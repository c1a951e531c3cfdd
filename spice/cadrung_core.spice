* cadrung analog core

.subckt cadrung_core AVDD AVSS DVDD VREF VOUT VFB PD
+ t_6 t_5 t_4 t_3 t_2 t_1 t_0 b_6 b_5 b_4 b_3 b_2 b_1 b_0 en_bias en_buf unclamp

* Power-down shifter
Xpd PD PD_AV PD_AVB DVDD AVDD AVSS cadrung_pdshifter

* Thermometer leg shifters and delayed drivers
Xst6 t_6 st6_out st6_outb PD_AV DVDD AVDD AVSS cadrung_shifter
Xdr_t6 st6_out SR_6 SG_6 AVDD AVSS cadrung_legdriver
Xst5 t_5 st5_out st5_outb PD_AV DVDD AVDD AVSS cadrung_shifter
Xdr_t5 st5_out SR_5 SG_5 AVDD AVSS cadrung_legdriver
Xst4 t_4 st4_out st4_outb PD_AV DVDD AVDD AVSS cadrung_shifter
Xdr_t4 st4_out SR_4 SG_4 AVDD AVSS cadrung_legdriver
Xst3 t_3 st3_out st3_outb PD_AV DVDD AVDD AVSS cadrung_shifter
Xdr_t3 st3_out SR_3 SG_3 AVDD AVSS cadrung_legdriver
Xst2 t_2 st2_out st2_outb PD_AV DVDD AVDD AVSS cadrung_shifter
Xdr_t2 st2_out SR_2 SG_2 AVDD AVSS cadrung_legdriver
Xst1 t_1 st1_out st1_outb PD_AV DVDD AVDD AVSS cadrung_shifter
Xdr_t1 st1_out SR_1 SG_1 AVDD AVSS cadrung_legdriver
Xst0 t_0 st0_out st0_outb PD_AV DVDD AVDD AVSS cadrung_shifter
Xdr_t0 st0_out SR_0 SG_0 AVDD AVSS cadrung_legdriver

* Binary leg shifters and drivers
Xsb6 b_6 sb6_out sb6_outb PD_AV DVDD AVDD AVSS cadrung_shifter
Xdr_b6_ref sb6_outb BR_6 AVDD AVSS cadrung_driver
Xdr_b6_gnd sb6_out BG_6 AVDD AVSS cadrung_driver
Xsb5 b_5 sb5_out sb5_outb PD_AV DVDD AVDD AVSS cadrung_shifter
Xdr_b5_ref sb5_outb BR_5 AVDD AVSS cadrung_driver
Xdr_b5_gnd sb5_out BG_5 AVDD AVSS cadrung_driver
Xsb4 b_4 sb4_out sb4_outb PD_AV DVDD AVDD AVSS cadrung_shifter
Xdr_b4_ref sb4_outb BR_4 AVDD AVSS cadrung_driver
Xdr_b4_gnd sb4_out BG_4 AVDD AVSS cadrung_driver
Xsb3 b_3 sb3_out sb3_outb PD_AV DVDD AVDD AVSS cadrung_shifter
Xdr_b3_ref sb3_outb BR_3 AVDD AVSS cadrung_driver
Xdr_b3_gnd sb3_out BG_3 AVDD AVSS cadrung_driver
Xsb2 b_2 sb2_out sb2_outb PD_AV DVDD AVDD AVSS cadrung_shifter
Xdr_b2_ref sb2_outb BR_2 AVDD AVSS cadrung_driver
Xdr_b2_gnd sb2_out BG_2 AVDD AVSS cadrung_driver
Xsb1 b_1 sb1_out sb1_outb PD_AV DVDD AVDD AVSS cadrung_shifter
Xdr_b1_ref sb1_outb BR_1 AVDD AVSS cadrung_driver
Xdr_b1_gnd sb1_out BG_1 AVDD AVSS cadrung_driver
Xsb0 b_0 sb0_out sb0_outb PD_AV DVDD AVDD AVSS cadrung_shifter
Xdr_b0_ref sb0_outb BR_0 AVDD AVSS cadrung_driver
Xdr_b0_gnd sb0_out BG_0 AVDD AVSS cadrung_driver

* Enable and clamp shifters
Xs_bias en_bias EN_BIAS_AV s_bias_outb PD_AV DVDD AVDD AVSS cadrung_shifter
Xs_buf en_buf EN_BUF_AV s_buf_outb PD_AV DVDD AVDD AVSS cadrung_shifter
Xs_clamp unclamp s_clamp_out CLAMP_AV PD_AV DVDD AVDD AVSS cadrung_shifter

* Ladder and its held-on gate line
Xhold ON PD_AVB AVDD AVSS cadrung_hold
Xladder VREF AVSS LOUT ON
+ SR_6 SR_5 SR_4 SR_3 SR_2 SR_1 SR_0 SG_6 SG_5 SG_4 SG_3 SG_2 SG_1 SG_0
+ BR_6 BR_5 BR_4 BR_3 BR_2 BR_1 BR_0 BG_6 BG_5 BG_4 BG_3 BG_2 BG_1 BG_0 cadrung_ladder

* Filter, bias, buffer and clamp
Xdeglitch LOUT VIN AVSS cadrung_deglitch
Xbias EN_BIAS_AV PBIAS NBIAS AVDD AVSS cadrung_bias
Xbuffer VIN VFB VOUT EN_BUF_AV CLAMP_AV PBIAS NBIAS AVDD AVSS cadrung_buffer
Xclamp VOUT CLAMP_AV AVSS cadrung_clamp

* Wire load estimates
Cw_vout VOUT AVSS 50f
Cw_vfb VFB AVSS 20f
Cw_pdav PD_AV AVSS 100f
.ends cadrung_core
