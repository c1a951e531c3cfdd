cadrung power-down current, CLK running

.param code=512
.param clk_cycles=0
.param t_release=1
.include benches/macro_fixture.spi
.include benches/board_grounds.spi
.include benches/code_static.spi
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source DVDD 0.5
Vavdd avdd_source 0 {vdd}
Ravdd avdd_source AVDD 0.5

.options reltol=1e-5
.save v(VOUT) v(READY) i(Vavdd) i(Vdvdd) i(Vref)
.tran 5n 10u

.control
run

* Average over eight whole CLK periods after the start
meas tran v_out max v(VOUT) from=8u to=10u
meas tran ready_end max v(READY) from=8u to=10u
meas tran i_avdd avg i(Vavdd) from=8u to=10u
meas tran i_dvdd avg i(Vdvdd) from=8u to=10u
meas tran i_vref avg i(Vref) from=8u to=10u

* Guard the power-down state
let vout_mv = v_out * 1000
print vout_mv
if (ready_end gt dvdd_level / 2) or (abs(vout_mv) gt 10)
  echo "guard failed: READY high or the output not clamped"
  quit 1
end
let iavdd_ua = -i_avdd * 1e6
let idvdd_ua = -i_dvdd * 1e6
let ivref_ua = -i_vref * 1e6
let itotal_ua = iavdd_ua + idvdd_ua + ivref_ua
print iavdd_ua
print idvdd_ua
print ivref_ua
print itotal_ua

* Report the CPU time against the budget
echo "powerdown: CPU budget 180 s"
rusage time
.endc
.end
