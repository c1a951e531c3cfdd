cadrung supply sequencing in power-down, AVDD first and DVDD first

* Sequence 0 raises AVDD with DVDD, PD and CLK at 0 V, as with an unpowered logic supply.
* Sequence 1 raises DVDD with PD high and CLK running, then AVDD.
.param sequence=0
.param t_avdd={1u + 4u * sequence}
.param dvdd_on={sequence}
.include benches/board_grounds.spi

* Reference, returned to board ground
Vref vref_source 0 {vref}
Rref vref_source VREF 10

* Supplies ramping from 0 V
Vavdd avdd_source 0 PWL(0 0 {t_avdd} 0 {t_avdd + 5u} {vdd})
Ravdd avdd_source AVDD 0.5
Vdvdd dvdd_source 0 PWL(0 0 1u 0 3u {dvdd * dvdd_on})
Rdvdd dvdd_source DVDD 0.5

* PD and CLK from the DVDD domain, CODE at 1023
Vpd pd_source 0 PWL(0 0 1u 0 3u {dvdd * dvdd_on})
Rpd pd_source PD 1k
Vclk clk_source 0 PULSE(0 {dvdd * dvdd_on} 4.06u 2n 2n 123n 250n)
Rclk clk_source CLK 10
Rcode9 dvdd_source CODE_9 1k
Rcode8 dvdd_source CODE_8 1k
Rcode7 dvdd_source CODE_7 1k
Rcode6 dvdd_source CODE_6 1k
Rcode5 dvdd_source CODE_5 1k
Rcode4 dvdd_source CODE_4 1k
Rcode3 dvdd_source CODE_3 1k
Rcode2 dvdd_source CODE_2 1k
Rcode1 dvdd_source CODE_1 1k
Rcode0 dvdd_source CODE_0 1k

.include benches/macro_device.spi

* The figures are microamperes and millivolts, so the default tolerances serve.
.options reltol=1e-4
.save v(VOUT) v(READY) i(Vavdd) i(Vdvdd) i(Vref) v(xdut.xcore.clamp_av)
+ v(xdut.xcore.sr_6) v(xdut.xcore.sr_5) v(xdut.xcore.sr_4) v(xdut.xcore.sr_3) v(xdut.xcore.sr_2)
+ v(xdut.xcore.sr_1) v(xdut.xcore.sr_0) v(xdut.xcore.br_6) v(xdut.xcore.br_5) v(xdut.xcore.br_4)
+ v(xdut.xcore.br_3) v(xdut.xcore.br_2) v(xdut.xcore.br_1) v(xdut.xcore.br_0)
+ v(xdut.xcore.sg_6) v(xdut.xcore.sg_5) v(xdut.xcore.sg_4) v(xdut.xcore.sg_3) v(xdut.xcore.sg_2)
+ v(xdut.xcore.sg_1) v(xdut.xcore.sg_0) v(xdut.xcore.bg_6) v(xdut.xcore.bg_5) v(xdut.xcore.bg_4)
+ v(xdut.xcore.bg_3) v(xdut.xcore.bg_2) v(xdut.xcore.bg_1) v(xdut.xcore.bg_0)
.tran 5n 18u

.control
* Keep each sequence's figures in variables, since every run opens a plot of its own
set vout_worst = 0
set current_worst = 0
set wrong_lines = 0

foreach sequence 0 1
  * Run each sequence from its own cold start
  alterparam sequence = $sequence
  reset
  run
  let half = avdd_level / 2

  * Output held at AVSS from the first ramp on
  meas tran vout_high max v(VOUT) from=0 to=18u
  meas tran vout_low min v(VOUT) from=0 to=18u
  let vout_mv_now = abs(vout_high) * 1000
  if abs(vout_low) gt abs(vout_high)
    let vout_mv_now = abs(vout_low) * 1000
  end

  * Every leg at AVSS, the clamp on and READY low at the end
  let wrong_now = 0
  foreach line sr_6 sr_5 sr_4 sr_3 sr_2 sr_1 sr_0 br_6 br_5 br_4 br_3 br_2 br_1 br_0
    meas tran gate_level find v(xdut.xcore.$line) at=17.9u
    let wrong_now = wrong_now + (gate_level gt half)
  end
  foreach line sg_6 sg_5 sg_4 sg_3 sg_2 sg_1 sg_0 bg_6 bg_5 bg_4 bg_3 bg_2 bg_1 bg_0 clamp_av
    meas tran gate_level find v(xdut.xcore.$line) at=17.9u
    let wrong_now = wrong_now + (gate_level lt half)
  end
  meas tran ready_level max v(READY) from=0 to=18u
  let wrong_now = wrong_now + (ready_level gt 0.5)

  * Supply currents over the last 4 us, 16 CLK periods
  meas tran i_avdd avg i(Vavdd) from=14u to=18u
  meas tran i_dvdd avg i(Vdvdd) from=14u to=18u
  meas tran i_vref avg i(Vref) from=14u to=18u
  let iavdd_ua = -i_avdd * 1e6
  let idvdd_ua = -i_dvdd * 1e6
  let ivref_ua = -i_vref * 1e6
  let current_now = iavdd_ua + idvdd_ua + ivref_ua
  echo "sequence $sequence:"
  print iavdd_ua idvdd_ua ivref_ua current_now vout_mv_now wrong_now

  * Fold this sequence into the worst figures
  if vout_mv_now gt $vout_worst
    set vout_worst = "$&vout_mv_now"
  end
  if current_now gt $current_worst
    set current_worst = "$&current_now"
  end
  let wrong_total = $wrong_lines + wrong_now
  set wrong_lines = "$&wrong_total"
end

* Guard the power-down state
let wrong_lines = $wrong_lines
print wrong_lines
if wrong_lines gt 0
  echo "guard failed: a leg, the clamp or READY left its power-down state"
  quit 1
end
let vout_mv = $vout_worst
let current_ua = $current_worst
print vout_mv
print current_ua

* Report the CPU time against the budget
echo "sequencing: CPU budget 60 s"
rusage time
.endc
.end
