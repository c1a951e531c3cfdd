cadrung active supply current at code 512

.param code=512
.csparam code={code}
.param clk_cycles=0
.param t_release=1u
.include benches/macro_fixture.spi
.include benches/board_grounds.spi
.include benches/code_static.spi
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source DVDD 0.5
Vavdd avdd_source 0 {vdd}
Ravdd avdd_source AVDD 0.5

.options reltol=1e-5
.save v(VOUT) v(READY) i(Vavdd) i(Vdvdd) i(Vref)
.tran 5n 9.5u

.control
run
let lsb = vref_level / 1024

* Average over four whole CLK periods from the first settled window after READY
* Each half of the window is one CLK period, so the clock's feedthrough averages out of the slope.
meas tran t_ready when v(READY)=$&dvdd_level/2 rise=1
let half = 250n
let t_from = 250n * ceil(t_ready / 250n)
let t_last = 9.5u - 1u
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
  let t_from = t_from + half
end
let t_to = t_from + 1u
print settled
meas tran v_final avg v(VOUT) from=$&t_from to=$&t_to
meas tran ready_end find v(READY) at=$&t_to
meas tran i_avdd avg i(Vavdd) from=$&t_from to=$&t_to
meas tran i_dvdd avg i(Vdvdd) from=$&t_from to=$&t_to
meas tran i_vref avg i(Vref) from=$&t_from to=$&t_to

let guard_error_lsb = (v_final - code * lsb) / lsb
let iavdd_ua = -i_avdd * 1e6
let idvdd_ua = -i_dvdd * 1e6
let ivref_ua = -i_vref * 1e6
print guard_error_lsb
print idvdd_ua
print ivref_ua
if (settled eq 0) or (ready_end lt dvdd_level / 2) or (abs(guard_error_lsb) gt 8) or (iavdd_ua lt 20)
  echo "guard failed: no settled window, or READY, output level or AVDD current out of range"
  quit 1
end
print iavdd_ua

* Report the CPU time against the budget
echo "active: CPU budget 180 s"
rusage time
.endc
.end
