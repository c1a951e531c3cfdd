cadrung ON-line filter corner frequency

* PDB is high, so the bypass is off and ON follows AVDD through the filter alone. ON carries the
* gates of the ladder's 23 held-on switches, 1.4 pF, as in the DAC. The design value is 15 kHz:
* 1.8 MOhm of res_high_po into 4 pF of cap_mim_m3_1 and 1.4 pF of gates.
Vavdd avdd 0 dc {vdd} ac 1
Vpdb pdb 0 {vdd}
Cgates on 0 1.4p
Xhold on pdb avdd 0 cadrung_hold

.control
op
ac dec 100 100 10meg
let gain_db = db(v(on))
meas ac corner_hz when gain_db=-3.0103 fall=1
let corner_khz = corner_hz / 1e3
let tau_us = 1e6 / (2 * pi * corner_hz)
print corner_khz
print tau_us
.endc
.end
