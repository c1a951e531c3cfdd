cadrung output spur at code 512 under DVDD ripple

.param code=512
.csparam code={code}
.param clk_cycles=0
.param t_release=1u
.include benches/macro_fixture.spi
.include benches/code_static.spi

* Package returns of 1 nH and 0.2 Ohm from each ground to one board ground, with the substrate between
* the two grounds, so that DVDD's ripple current has a shared path into the analog ground
* Model each bond wire's high-frequency loss as 50 Ohm across its inductance, which damps the wire against the die.
Ravss_package AVSS avss_bond 0.2
Lavss_package avss_bond 0 1n
Ravss_loss avss_bond 0 50
Rdvss_package DVSS dvss_bond 0.2
Ldvss_package dvss_bond 0 1n
Rdvss_loss dvss_bond 0 50
Rsubstrate AVSS DVSS 100

* DVDD with 100 mV of square ripple at 1 MHz, 5 ns edges
Vdvdd dvdd_source 0 PULSE({dvdd - 0.05} {dvdd + 0.05} 0 5n 5n 495n 1u)
Rdvdd dvdd_source DVDD 0.5
Vavdd avdd_source 0 {vdd}
Ravdd avdd_source AVDD 0.5

* The spur is a few microvolts, so the absolute tolerance is set well below it
.options reltol=1e-5 vntol=1e-7
.save v(VOUT) v(READY) i(Vavdd)
.tran 2n 12u

.control
run
let lsb = vref_level / 1024

* Four ripple periods from the first settled window after READY
* Each half of the window is one ripple period, so the ripple averages out of the slope.
meas tran t_ready when v(READY)=$&dvdd_level/2 rise=1
let half = 1u
let t_from = t_ready
let t_last = 12u - 4u
let settled = 0
while t_from le t_last
  let t_mid = t_from + half
  let t_to = t_mid + half
  meas tran level_early avg v(VOUT) from=$&t_from to=$&t_mid
  meas tran level_late avg v(VOUT) from=$&t_mid to=$&t_to
  if abs(level_late - level_early) / lsb / (half * 1e6) lt 0.01
    let settled = 1
    break
  end
  let t_from = t_from + 250n
end
let t_to = t_from + 4u
let settled_at_us = t_from * 1e6
print settled settled_at_us
meas tran v_mean avg v(VOUT) from=$&t_from to=$&t_to
meas tran ready_end find v(READY) at=$&t_to
meas tran i_avdd avg i(Vavdd) from=$&t_from to=$&t_to

* Guard the state
let guard_error_lsb = (v_mean - code * lsb) / lsb
let iavdd_ua = -i_avdd * 1e6
print guard_error_lsb
print iavdd_ua
if (settled eq 0) or (ready_end lt dvdd_level / 2) or (abs(guard_error_lsb) gt 8) or (iavdd_ua lt 20) or (iavdd_ua gt 150)
  echo "guard failed: no settled window, or READY, output level or AVDD current out of range"
  quit 1
end

* Keep the window for the resampled plot, whose vectors are its own
set window_start = "$&t_from"
set lsb_volts = "$&lsb"

* Take the 1 MHz part apart from the slow drift
* The drift is the change of the mean from the first ripple period to the last, and the periodic part is
* the drift-free output averaged over the four periods.
linearize v(VOUT)
let period = 1u
let points = floor(period / (time[1] - time[0]) + 0.5)
let first = floor(($window_start - time[0]) / (time[1] - time[0]) + 0.5)
let last = first + points - 1
let drift = (mean(v(VOUT)[first + 3 * points, last + 3 * points]) - mean(v(VOUT)[first, last])) / (3 * period)
let flat = v(VOUT) - drift * (time - time[first])
let periodic = (flat[first, last] + flat[first + points, last + points] + flat[first + 2 * points, last + 2 * points] + flat[first + 3 * points, last + 3 * points]) / 4
let drift_lsb_per_us = drift * 1e-6 / $lsb_volts
let spur_lsb = vecmax(abs(periodic - mean(periodic))) / $lsb_volts
print drift_lsb_per_us
print spur_lsb

* Report the CPU time against the budget
echo "spur: CPU budget 180 s"
rusage time
.endc
.end
