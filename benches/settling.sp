cadrung full-scale step settling, both directions

* CLK runs through the wake-up and stops after READY, as a system may stop it once the clock gate is shut.
* The bench's figures are the analog response to code changes, and the clock's feedthrough is the spur bench's row.
.param clk_cycles=32
.param t_release=1u
.csparam t_release={t_release}
.param t_up=8u
.param t_down=14u
.csparam t_up={t_up}
.csparam t_down={t_down}
.csparam t_stop=34u
.include benches/macro_fixture.spi
.include benches/board_grounds.spi
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source DVDD 0.5
Vavdd avdd_source 0 {vdd}
Ravdd avdd_source AVDD 0.5

* Every CODE pin steps together, code 0 to 1023 and back
Vcode code_source 0 PWL(0 0 {t_up} 0 {t_up + 2n} {dvdd} {t_down} {dvdd} {t_down + 2n} 0)
Rcode9 code_source CODE_9 1k
Rcode8 code_source CODE_8 1k
Rcode7 code_source CODE_7 1k
Rcode6 code_source CODE_6 1k
Rcode5 code_source CODE_5 1k
Rcode4 code_source CODE_4 1k
Rcode3 code_source CODE_3 1k
Rcode2 code_source CODE_2 1k
Rcode1 code_source CODE_1 1k
Rcode0 code_source CODE_0 1k

.options reltol=1e-5
.save v(VOUT) v(READY) v(CLK) i(Vavdd)
.tran 2n 34u

.control
run
let lsb = vref_level / 1024

* Settled levels after each step, each from the first window whose slope is below 0.01 LSB/us
meas tran t_ready when v(READY)=$&dvdd_level/2 rise=1
meas tran t_clock_last when v(CLK)=$&dvdd_level/2 fall=last
let half = 250n
let unsettled = 0
let step_index = 0
while step_index lt 2
  let t_from = t_up + 500n
  let t_end = t_down
  if step_index eq 1
    let t_from = t_down + 500n
    let t_end = t_stop
  end
  let settled = 0
  while t_from + 2 * half le t_end - 10n
    let t_mid = t_from + half
    let t_to = t_mid + half
    meas tran level_early avg v(VOUT) from=$&t_from to=$&t_mid
    meas tran level_late avg v(VOUT) from=$&t_mid to=$&t_to
    if abs(level_late - level_early) / lsb / (half * 1e6) lt 0.01
      let settled = 1
      break
    end
    let t_from = t_from + half
  end
  let unsettled = unsettled + 1 - settled
  if step_index eq 0
    let v_high = (level_early + level_late) / 2
    let high_settled_us = (t_from - t_up) * 1e6
    meas tran i_avdd avg i(Vavdd) from=$&t_from to=$&t_to
  else
    let v_low = (level_early + level_late) / 2
    let low_settled_us = (t_from - t_down) * 1e6
    let t_low_end = t_to
  end
  let step_index = step_index + 1
end
print high_settled_us low_settled_us unsettled
meas tran ready_end find v(READY) at=$&t_low_end

* Guard the high level against its ideal
* The untrimmed offset spreads by about 4.6 LSB (one sigma) over mismatch samples, so the high level may lie
* up to 32 LSB from ideal, and a sleeping output or a lost segment still lies 128 LSB or more away.
* Code 0 lies below the buffer's output range, so the low level need only fall below code 128.
let guard_error_lsb = (v_high - 1023 * lsb) / lsb
let iavdd_ua = -i_avdd * 1e6
print guard_error_lsb
print iavdd_ua
if (unsettled gt 0) or (t_clock_last lt t_ready) or (ready_end lt dvdd_level / 2) or (abs(guard_error_lsb) gt 32) or (v_low / lsb gt 128) or (iavdd_ua lt 20) or (iavdd_ua gt 150)
  echo "guard failed: no settled window, CLK stopped before READY, or READY, output level or AVDD current out of range"
  quit 1
end

* Take the wake-up peak at code 0 above the settled level at code 0
meas tran wake_peak max v(VOUT) from=$&t_release to=$&t_up
let kick_lsb = (wake_peak - v_low) / lsb
print kick_lsb

* Last exit from the 0.5 LSB band after each step
let band_high = v_high - lsb / 2
let band_over = v_high + lsb / 2
let band_low = v_low + lsb / 2
let band_under = v_low - lsb / 2
let t_rise_in = 0
let t_rise_over = 0
let t_fall_in = 0
let t_fall_under = 0
meas tran t_rise_in when v(VOUT)=$&band_high cross=last from=$&t_up to=$&t_down
meas tran t_rise_over when v(VOUT)=$&band_over cross=last from=$&t_up to=$&t_down
meas tran t_fall_in when v(VOUT)=$&band_low cross=last from=$&t_down to=$&t_low_end
meas tran t_fall_under when v(VOUT)=$&band_under cross=last from=$&t_down to=$&t_low_end
let rise_us = (t_rise_in - t_up) * 1e6
if t_rise_over gt t_rise_in
  let rise_us = (t_rise_over - t_up) * 1e6
end
let fall_us = (t_fall_in - t_down) * 1e6
if t_fall_under gt t_fall_in
  let fall_us = (t_fall_under - t_down) * 1e6
end
print rise_us
print fall_us
let settle_us = rise_us
if fall_us gt rise_us
  let settle_us = fall_us
end
print settle_us

* Write the output on the time step for the datasheet plots
* Linearize makes a new plot, so this comes after every figure is printed.
let vout_all = v(VOUT)
linearize vout_all
set wr_singlescale
wrdata settling.txt vout_all
unset wr_singlescale

* Report the CPU time against the budget
echo "settling: CPU budget 180 s"
rusage time
.endc
.end
