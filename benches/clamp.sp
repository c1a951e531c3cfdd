cadrung clamp on-resistance and open-state leakage

* Closed: the gate at AVDD sinks the buffer's largest pull-up current, 80 uA (50 uA at the
* 2 uA design bias, times the bias's 1.6 at its fast end). The clamp must then hold VOUT within
* 10 mV of AVSS, so its on-resistance must stay under 125 Ohm.
Vgate_on gate_on 0 {vdd}
Ipull 0 out_on dc 80u
Xon out_on gate_on 0 cadrung_clamp

* Open: the gate at AVSS with VOUT held at the full-scale 1.2 V, where the drain leaks most.
Vgate_off gate_off 0 0
Vout_off out_off 0 {vref}
Xoff out_off gate_off 0 cadrung_clamp

.control
op
let ron_ohm = v(out_on) / 80u
let leak_na = -i(Vout_off) * 1e9
print ron_ohm
print leak_na
.endc
.end
