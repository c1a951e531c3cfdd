* cadrung macro and its loads

* Corner values for the control section
.csparam avdd_level={vdd}
.csparam dvdd_level={dvdd}
.csparam vref_level={vref}

* Device and its loads
Xdut AVDD AVSS DVDD DVSS VREF VOUT CODE_9 CODE_8 CODE_7 CODE_6 CODE_5 CODE_4 CODE_3 CODE_2 CODE_1 CODE_0
+ PD CLK READY cadrung
Cload VOUT AVSS 5p
Cready READY DVSS 20f

.include spice/cadrung_core.spice
.include spice/cadrung.spice
.include build/logic/cadrung_logic.spice
