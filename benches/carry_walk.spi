* cadrung carry walk, shared by the carry decks

* CLK runs through the wake-up and stops after READY, as a system may stop it once the clock gate is shut.
* The figures are the output's response to each carry, and the clock's feedthrough is the spur bench's row.
.param clk_cycles=32
.param t_release=1u
.include benches/macro_fixture.spi
.include benches/board_grounds.spi
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source DVDD 0.5
Vavdd avdd_source 0 {vdd}
Ravdd avdd_source AVDD 0.5

.options reltol=1e-5
.save v(VOUT) v(READY) i(Vavdd) v(CLK)
+ v(CODE_9) v(CODE_8) v(CODE_7) v(CODE_6) v(CODE_5) v(CODE_4) v(CODE_3) v(CODE_2) v(CODE_1) v(CODE_0)
.tran 5n {walk_end}

.control
run
let lsb = vref_level / 1024

* Guard the state at the start and the end of the walk
let wake_from = 9u
let wake_to = 9.5u
let end_from = walk_end - 0.5u
let end_probe = walk_end - 10n
meas tran t_ready when v(READY)=$&dvdd_level/2 rise=1
meas tran t_clock_last when v(CLK)=$&dvdd_level/2 fall=last
meas tran level_wake avg v(VOUT) from=$&wake_from to=$&wake_to
meas tran level_end avg v(VOUT) from=$&end_from to=$&walk_end
meas tran ready_end find v(READY) at=$&end_probe
meas tran i_avdd avg i(Vavdd) from=$&end_from to=$&walk_end
let wake_error_lsb = (level_wake - wake_code * lsb) / lsb
let end_error_lsb = (level_end - last_code * lsb) / lsb
let iavdd_ua = -i_avdd * 1e6
print t_ready t_clock_last wake_error_lsb end_error_lsb iavdd_ua
if (t_clock_last lt t_ready) or (ready_end lt dvdd_level / 2)
  echo "guard failed: CLK stopped before READY, or READY fell"
  quit 1
end
if (abs(wake_error_lsb) gt 8) or (abs(end_error_lsb) gt 8) or (iavdd_ua lt 20) or (iavdd_ua gt 150)
  echo "guard failed: an output level or the AVDD current out of range"
  quit 1
end

* Write the output, the written code and the LSB for the glitch of each carry
let half_dvdd = dvdd_level / 2
let code = (v(CODE_0) gt half_dvdd) + 2 * (v(CODE_1) gt half_dvdd) + 4 * (v(CODE_2) gt half_dvdd)
let code = code + 8 * (v(CODE_3) gt half_dvdd) + 16 * (v(CODE_4) gt half_dvdd) + 32 * (v(CODE_5) gt half_dvdd)
let code = code + 64 * (v(CODE_6) gt half_dvdd) + 128 * (v(CODE_7) gt half_dvdd) + 256 * (v(CODE_8) gt half_dvdd)
let code = code + 512 * (v(CODE_9) gt half_dvdd)
let lsb_trace = 0 * v(VOUT) + lsb
wrdata glitch.txt v(VOUT) code lsb_trace

* Report the CPU time against the budget
echo "carry: CPU budget 600 s"
rusage time
.endc
