* cadrung_core testbench fixture, awake with its logic inputs held

* Supplies and reference
Vavss AVSS 0 0
Vdvdd DVDD 0 {dvdd}
Vref vref_source 0 {vref}
Rref vref_source VREF 10

* Wake-up state from DVDD sources through 1 kOhm
Vpd pd_source 0 0
Rpd pd_source PD 1k
Venables enable_source 0 {dvdd}
Ren_bias enable_source en_bias 1k
Ren_buf enable_source en_buf 1k
Runclamp enable_source unclamp 1k

* Corner values for the control section
.csparam avdd_level={vdd}
.csparam dvdd_level={dvdd}
.csparam vref_level={vref}

* Device and its load
Xdut AVDD AVSS DVDD VREF VOUT VFB PD t_6 t_5 t_4 t_3 t_2 t_1 t_0 b_6 b_5 b_4 b_3 b_2 b_1 b_0
+ en_bias en_buf unclamp cadrung_core
Cload VOUT AVSS 5p

.include spice/cadrung_core.spice
