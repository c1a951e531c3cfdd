* cadrung macro testbench fixture

* Reference and grounds
Vavss AVSS 0 0
Vdvss DVSS 0 0
Vref vref_source 0 {vref}
Rref vref_source VREF 10

* Wake-up clock, 4 MHz through 10 Ohm
* Start the clock 60 ns late, so that no edge coincides with the PD release at 1 us.
Vclk clk_source 0 PULSE(0 {dvdd} 60n 2n 2n 123n 250n)
Rclk clk_source CLK 10

* Power-down input, released at t_release
Vpd pd_source 0 PWL(0 {dvdd} {t_release} {dvdd} {t_release + 2n} 0)
Rpd pd_source PD 1k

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
