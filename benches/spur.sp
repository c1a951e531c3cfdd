cadrung output spur at code 512 under DVDD ripple

.param code=512
.csparam code={code}
.param t_release=1u
.include benches/macro_fixture.spi
.include benches/code_static.spi

* DVDD with 100 mV of square ripple at 1 MHz, 5 ns edges
Vdvdd dvdd_source 0 PULSE({dvdd - 0.05} {dvdd + 0.05} 0 5n 5n 495n 1u)
Rdvdd dvdd_source DVDD 0.5
Vavdd avdd_source 0 {vdd}
Ravdd avdd_source AVDD 0.5

.options reltol=1e-5
.save v(VOUT) v(READY) i(Vavdd)
.tran 2n 29u

.control
run
let lsb = vref_level / 1024

* Four ripple periods from 10 us after READY
meas tran t_ready when v(READY)=$&dvdd_level/2 rise=1
let t_from = t_ready + 10u
let t_to = t_from + 4u
meas tran v_mean avg v(VOUT) from=$&t_from to=$&t_to
meas tran v_high max v(VOUT) from=$&t_from to=$&t_to
meas tran v_low min v(VOUT) from=$&t_from to=$&t_to
meas tran ready_end find v(READY) at=$&t_to
meas tran i_avdd avg i(Vavdd) from=$&t_from to=$&t_to

* Guard the state
let guard_error_lsb = (v_mean - code * lsb) / lsb
let iavdd_ua = -i_avdd * 1e6
print guard_error_lsb
print iavdd_ua
if (ready_end lt dvdd_level / 2) or (abs(guard_error_lsb) gt 8) or (iavdd_ua lt 20) or (iavdd_ua gt 150)
  echo "guard failed: READY, output level or AVDD current out of range"
  quit 1
end

let spur_high = (v_high - v_mean) / lsb
let spur_low = (v_mean - v_low) / lsb
let spur_lsb = spur_high
if spur_low gt spur_high
  let spur_lsb = spur_low
end
print spur_lsb

* Report the CPU time against the budget
echo "spur: CPU budget 180 s"
rusage time
.endc
.end
