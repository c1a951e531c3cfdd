* cadrung macro

.subckt cadrung AVDD AVSS DVDD DVSS VREF VOUT
+ CODE_9 CODE_8 CODE_7 CODE_6 CODE_5 CODE_4 CODE_3 CODE_2 CODE_1 CODE_0 PD CLK READY

* Sequencer and decoder
Xlogic CODE_9 CODE_8 CODE_7 CODE_6 CODE_5 CODE_4 CODE_3 CODE_2 CODE_1 CODE_0 PD CLK
+ t_6 t_5 t_4 t_3 t_2 t_1 t_0 b_6 b_5 b_4 b_3 b_2 b_1 b_0 en_bias en_buf unclamp READY
+ DVDD DVSS cadrung_logic

* Analog core, output sensed at the pin
Xcore AVDD AVSS DVDD VREF VOUT VOUT PD
+ t_6 t_5 t_4 t_3 t_2 t_1 t_0 b_6 b_5 b_4 b_3 b_2 b_1 b_0 en_bias en_buf unclamp cadrung_core
.ends cadrung
