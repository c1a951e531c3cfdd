* cadrung_ladder testbench fixture, gates set from the swept code

* Supplies and reference
Vavdd AVDD 0 {vdd}
Vavss AVSS 0 0
Vref vref_source 0 {vref}
Rref vref_source VREF 10

* Gate levels decoded from the swept code
* Each gate is driven through 100 Ohm, about the output resistance of its inverter driver.
Vcode code 0 0
.func bit(value, index) {floor(value / 2**index + 1e-6) - 2 * floor(value / 2**(index + 1) + 1e-6)}
.func leg(value, index) {floor(value / 128 + 1e-6) > index ? 1 : 0}
Bsr6 sr6_source 0 v={vdd * leg(v(code), 6)}
Bsr5 sr5_source 0 v={vdd * leg(v(code), 5)}
Bsr4 sr4_source 0 v={vdd * leg(v(code), 4)}
Bsr3 sr3_source 0 v={vdd * leg(v(code), 3)}
Bsr2 sr2_source 0 v={vdd * leg(v(code), 2)}
Bsr1 sr1_source 0 v={vdd * leg(v(code), 1)}
Bsr0 sr0_source 0 v={vdd * leg(v(code), 0)}
Bsg6 sg6_source 0 v={vdd * (1 - leg(v(code), 6))}
Bsg5 sg5_source 0 v={vdd * (1 - leg(v(code), 5))}
Bsg4 sg4_source 0 v={vdd * (1 - leg(v(code), 4))}
Bsg3 sg3_source 0 v={vdd * (1 - leg(v(code), 3))}
Bsg2 sg2_source 0 v={vdd * (1 - leg(v(code), 2))}
Bsg1 sg1_source 0 v={vdd * (1 - leg(v(code), 1))}
Bsg0 sg0_source 0 v={vdd * (1 - leg(v(code), 0))}
Bbr6 br6_source 0 v={vdd * bit(v(code), 6)}
Bbr5 br5_source 0 v={vdd * bit(v(code), 5)}
Bbr4 br4_source 0 v={vdd * bit(v(code), 4)}
Bbr3 br3_source 0 v={vdd * bit(v(code), 3)}
Bbr2 br2_source 0 v={vdd * bit(v(code), 2)}
Bbr1 br1_source 0 v={vdd * bit(v(code), 1)}
Bbr0 br0_source 0 v={vdd * bit(v(code), 0)}
Bbg6 bg6_source 0 v={vdd * (1 - bit(v(code), 6))}
Bbg5 bg5_source 0 v={vdd * (1 - bit(v(code), 5))}
Bbg4 bg4_source 0 v={vdd * (1 - bit(v(code), 4))}
Bbg3 bg3_source 0 v={vdd * (1 - bit(v(code), 3))}
Bbg2 bg2_source 0 v={vdd * (1 - bit(v(code), 2))}
Bbg1 bg1_source 0 v={vdd * (1 - bit(v(code), 1))}
Bbg0 bg0_source 0 v={vdd * (1 - bit(v(code), 0))}
Rsr6 sr6_source SR_6 100
Rsr5 sr5_source SR_5 100
Rsr4 sr4_source SR_4 100
Rsr3 sr3_source SR_3 100
Rsr2 sr2_source SR_2 100
Rsr1 sr1_source SR_1 100
Rsr0 sr0_source SR_0 100
Rsg6 sg6_source SG_6 100
Rsg5 sg5_source SG_5 100
Rsg4 sg4_source SG_4 100
Rsg3 sg3_source SG_3 100
Rsg2 sg2_source SG_2 100
Rsg1 sg1_source SG_1 100
Rsg0 sg0_source SG_0 100
Rbr6 br6_source BR_6 100
Rbr5 br5_source BR_5 100
Rbr4 br4_source BR_4 100
Rbr3 br3_source BR_3 100
Rbr2 br2_source BR_2 100
Rbr1 br1_source BR_1 100
Rbr0 br0_source BR_0 100
Rbg6 bg6_source BG_6 100
Rbg5 bg5_source BG_5 100
Rbg4 bg4_source BG_4 100
Rbg3 bg3_source BG_3 100
Rbg2 bg2_source BG_2 100
Rbg1 bg1_source BG_1 100
Rbg0 bg0_source BG_0 100

* Held-on gates at AVDD
Ron AVDD ON 100

* Ladder alone, LOUT unloaded as the deglitch filter's input is at DC
Xdut VREF AVSS LOUT ON
+ SR_6 SR_5 SR_4 SR_3 SR_2 SR_1 SR_0 SG_6 SG_5 SG_4 SG_3 SG_2 SG_1 SG_0
+ BR_6 BR_5 BR_4 BR_3 BR_2 BR_1 BR_0 BG_6 BG_5 BG_4 BG_3 BG_2 BG_1 BG_0 cadrung_ladder

.csparam vref_level={vref}
