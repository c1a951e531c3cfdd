cadrung deglitch filter corner frequency

* IN is driven through the ladder's 25 kOhm output resistance, as in the DAC. The design value is
* 200 ns, 796 kHz: 75 kOhm of res_high_po and 25 kOhm of ladder into 2 pF of cap_mim_m3_1.
Vin drive 0 dc {vref/2} ac 1
Rladder drive in 25k
Xfilter in out 0 cadrung_deglitch

.control
op
ac dec 100 10k 100meg
let gain_db = db(v(out))
meas ac corner_hz when gain_db=-3.0103 fall=1
let corner_khz = corner_hz / 1e3
print corner_khz
.endc
.end
