cadrung codes written through the digital interface

* CLK runs through the wake-up and stops after READY, as a system may stop it once the clock gate is shut.
* The bench's figures are the analog response to code changes, and the clock's feedthrough is the spur bench's row.
.param clk_cycles=32
.param t_release=1u
.csparam release_at={t_release}
.include benches/macro_fixture.spi
.include benches/board_grounds.spi
.include benches/function_codes.spi
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source DVDD 0.5
Vavdd avdd_source 0 {vdd}
Ravdd avdd_source AVDD 0.5

.options reltol=1e-5
.save v(VOUT) v(READY) v(CLK) i(Vavdd)
+ v(xdut.xcore.br_6) v(xdut.xcore.br_5) v(xdut.xcore.br_4) v(xdut.xcore.br_3) v(xdut.xcore.br_2)
+ v(xdut.xcore.br_1) v(xdut.xcore.br_0) v(xdut.xcore.sr_6) v(xdut.xcore.sr_5) v(xdut.xcore.sr_4)
+ v(xdut.xcore.sr_3) v(xdut.xcore.sr_2) v(xdut.xcore.sr_1) v(xdut.xcore.sr_0)
.tran 5n 35.5u

.control
run
let lsb = vref_level / 1024
let half_avdd = avdd_level / 2

* Codes and their dwells, as benches/gen_codes.py writes them
compose codes values 128 256 511 512 640 768 1023
compose ends values 9.5u 14u 18.5u 22u 26.5u 31u 35.5u
let count = length(codes)
let levels = vector(count) * 0
meas tran t_ready when v(READY)=$&dvdd_level/2 rise=1
meas tran t_clock_last when v(CLK)=$&dvdd_level/2 fall=last
let wrong_lines = 0
let wrong_levels = 0
let unsettled = 0

let index = 0
while index lt count
  let c = codes[index]
  let t_end = ends[index]
  let t_from = t_ready
  if index gt 0
    let t_from = ends[index - 1] + 500n
  end

  * Take the level from the first settled window of the dwell
  * Each half is one CLK period, so the clock's feedthrough, while it runs, averages out of the slope.
  let half = 250n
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
  let level = (level_early + level_late) / 2
  let levels[index] = level
  let unsettled = unsettled + 1 - settled
  let settled_at_us = t_from * 1e6
  print c settled_at_us

  * Compare each ladder gate line with its CODE bit at the end of the dwell
  let t_probe = t_end - 10n
  meas tran ready_now find v(READY) at=$&t_probe
  meas tran r0 find v(xdut.xcore.br_0) at=$&t_probe
  meas tran r1 find v(xdut.xcore.br_1) at=$&t_probe
  meas tran r2 find v(xdut.xcore.br_2) at=$&t_probe
  meas tran r3 find v(xdut.xcore.br_3) at=$&t_probe
  meas tran r4 find v(xdut.xcore.br_4) at=$&t_probe
  meas tran r5 find v(xdut.xcore.br_5) at=$&t_probe
  meas tran r6 find v(xdut.xcore.br_6) at=$&t_probe
  meas tran s0 find v(xdut.xcore.sr_0) at=$&t_probe
  meas tran s1 find v(xdut.xcore.sr_1) at=$&t_probe
  meas tran s2 find v(xdut.xcore.sr_2) at=$&t_probe
  meas tran s3 find v(xdut.xcore.sr_3) at=$&t_probe
  meas tran s4 find v(xdut.xcore.sr_4) at=$&t_probe
  meas tran s5 find v(xdut.xcore.sr_5) at=$&t_probe
  meas tran s6 find v(xdut.xcore.sr_6) at=$&t_probe
  let legs = floor(c / 128)
  let wrong_lines = wrong_lines + abs((r0 gt half_avdd) - (floor(c) - 2 * floor(c / 2)))
  let wrong_lines = wrong_lines + abs((r1 gt half_avdd) - (floor(c / 2) - 2 * floor(c / 4)))
  let wrong_lines = wrong_lines + abs((r2 gt half_avdd) - (floor(c / 4) - 2 * floor(c / 8)))
  let wrong_lines = wrong_lines + abs((r3 gt half_avdd) - (floor(c / 8) - 2 * floor(c / 16)))
  let wrong_lines = wrong_lines + abs((r4 gt half_avdd) - (floor(c / 16) - 2 * floor(c / 32)))
  let wrong_lines = wrong_lines + abs((r5 gt half_avdd) - (floor(c / 32) - 2 * floor(c / 64)))
  let wrong_lines = wrong_lines + abs((r6 gt half_avdd) - (floor(c / 64) - 2 * floor(c / 128)))
  let wrong_lines = wrong_lines + abs((s0 gt half_avdd) - (legs gt 0)) + abs((s1 gt half_avdd) - (legs gt 1))
  let wrong_lines = wrong_lines + abs((s2 gt half_avdd) - (legs gt 2)) + abs((s3 gt half_avdd) - (legs gt 3))
  let wrong_lines = wrong_lines + abs((s4 gt half_avdd) - (legs gt 4)) + abs((s5 gt half_avdd) - (legs gt 5))
  let wrong_lines = wrong_lines + abs((s6 gt half_avdd) - (legs gt 6))
  let wrong_levels = wrong_levels + (abs(level - c * lsb) gt 8 * lsb) + (ready_now lt dvdd_level / 2)
  let index = index + 1
end

* Guard the state
meas tran i_avdd avg i(Vavdd) from=35u to=35.5u
let iavdd_ua = -i_avdd * 1e6
print wrong_lines wrong_levels unsettled iavdd_ua t_clock_last
if (wrong_lines gt 0) or (wrong_levels gt 0) or (unsettled gt 0) or (iavdd_ua lt 20) or (iavdd_ua gt 150) or (t_clock_last lt t_ready)
  echo "guard failed: a gate line, READY, an unsettled or wrong output level, the AVDD current, or CLK stopped before READY"
  quit 1
end

* Distance of each level from the line through codes 128 and 1023
let step = (levels[count - 1] - levels[0]) / 895
let error_lsb = 0
let index = 0
while index lt count
  let error_lsb_code = (levels[index] - levels[0] - (codes[index] - 128) * step) / step
  print error_lsb_code
  if abs(error_lsb_code) gt error_lsb
    let error_lsb = abs(error_lsb_code)
  end
  let index = index + 1
end
print error_lsb

* Peak above the settled code-128 level from the release to the first code change
let first_change = ends[0]
meas tran wake_peak max v(VOUT) from=$&release_at to=$&first_change
let level_first = levels[0]
let kick128_lsb = (wake_peak - level_first) / lsb
print kick128_lsb

* Write the output on the time step for the datasheet plots
* Linearize makes a new plot, so this comes after every figure is printed.
let vout_all = v(VOUT)
let ready_all = v(READY)
linearize vout_all ready_all
set wr_singlescale
wrdata function.txt vout_all ready_all
unset wr_singlescale

* Report the CPU time against the budget
echo "function: CPU budget 240 s"
rusage time
.endc
.end
