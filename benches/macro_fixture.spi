* cadrung macro testbench fixture

* Reference, returned to board ground
Vref vref_source 0 {vref}
Rref vref_source VREF 10

* Wake-up clock, 4 MHz through 10 Ohm, for clk_cycles cycles or, with 0, throughout
* Start the clock 60 ns late, so that no edge coincides with the PD release at 1 us.
Vclk clk_source 0 PULSE(0 {dvdd} 60n 2n 2n 123n 250n {clk_cycles})
Rclk clk_source CLK 10

* Power-down input, released at t_release
Vpd pd_source 0 PWL(0 {dvdd} {t_release} {dvdd} {t_release + 2n} 0)
Rpd pd_source PD 1k

.include benches/macro_device.spi
