cadrung wake-up at code 1023

.param code=1023
.csparam code={code}
.param clk_cycles=0
.param t_release=1u
.csparam t_release={t_release}
.csparam t_stop=12u
.include benches/macro_fixture.spi
.include benches/board_grounds.spi
.include benches/code_static.spi
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source DVDD 0.5
Vavdd avdd_source 0 {vdd}
Ravdd avdd_source AVDD 0.5

.options reltol=1e-5
.save v(VOUT) v(READY) i(Vavdd)
.tran 5n 12u

.control
run
let lsb = vref_level / 1024
let ideal = code * lsb
let t_clamped = t_release + 3u
meas tran clamp_peak max v(VOUT) from=$&t_release to=$&t_clamped
meas tran t_ready when v(READY)=$&dvdd_level/2 rise=1

* Find the first settled window after READY
* Each half is one CLK period, so the clock's feedthrough averages out of the slope.
let half = 250n
let t_from = t_ready
let t_last = t_stop - 2 * half
let settled = 0
while t_from le t_last
  let t_mid = t_from + half
  let t_to = t_mid + half
  meas tran level_early avg v(VOUT) from=$&t_from to=$&t_mid
  meas tran level_late avg v(VOUT) from=$&t_mid to=$&t_to
  let slope_lsb_us = abs(level_late - level_early) / lsb / (half * 1e6)
  if slope_lsb_us lt 0.01
    let settled = 1
    break
  end
  let t_from = t_from + half
end
let v_final = (level_early + level_late) / 2
let settled_at_us = t_from * 1e6
print settled settled_at_us slope_lsb_us
meas tran ready_end find v(READY) at=$&t_to
meas tran i_avdd avg i(Vavdd) from=$&t_from to=$&t_to

* Guard the state
let guard_error_lsb = (v_final - ideal) / lsb
let iavdd_ua = -i_avdd * 1e6
let clamp_mv = clamp_peak * 1000
print guard_error_lsb iavdd_ua clamp_mv
let guard = settled and (ready_end gt dvdd_level / 2) and (abs(guard_error_lsb) lt 8) and (iavdd_ua gt 20) and (iavdd_ua lt 150)

* Time the last exit from the 1 LSB band before the settled window ends
let upper = v_final + lsb
let lower = v_final - lsb
let t_upper = 0
let t_lower = 0
meas tran t_upper when v(VOUT)=$&upper cross=last to=$&t_to
meas tran t_lower when v(VOUT)=$&lower cross=last to=$&t_to
let t_settled = t_upper
if t_lower gt t_upper
  let t_settled = t_lower
end
let wakeup_us = (t_settled - t_release - 1n) * 1e6
if guard
  print wakeup_us
else
  echo "guard failed: no settled window, or READY, output level or AVDD current out of range"
end

* Write the output on the time step for the datasheet plots
* Linearize makes a new plot, so this comes after every figure is printed.
let vout_all = v(VOUT)
let ready_all = v(READY)
linearize vout_all ready_all
set wr_singlescale
wrdata wakeup.txt vout_all ready_all
unset wr_singlescale

* Report the CPU time against the budget
echo "wakeup: CPU budget 180 s"
rusage time
.endc
.end
