cadrung buffer loop gain, the buffer alone

* The buffer as a follower into 5 pF, INP driven as in the DAC: through the ladder's 25 kOhm
* and the deglitch filter's 68 kOhm, with the filter's 2.1 pF of MIM at INP. Without that
* capacitor the pair's 1.8 pF of gate capacitance behind 93 kOhm puts a pole near 1 MHz into the
* loop, which the DAC does not have.
.param level=0.6
Vavdd avdd 0 {vdd}
Vlevel source 0 {level}
Rladder source filter_in 25k
Rfilter filter_in inp 68k
Cfilter inp 0 2.1p
Ven en 0 {vdd}
Vclamp clamp 0 0
Cload out 0 5p
Xbuffer inp fb out en clamp pbias nbias avdd 0 cadrung_buffer

* PBIAS from the drawn bias, as in the DAC: its current moves with the corner (about 1.4, 2.0
* and 2.8 uA at ss, tt and ff), and the loop's crossover with it
Xbias en pbias nbias avdd 0 cadrung_bias

* Break the loop for AC only: the inductor holds the follower's DC point and the capacitor
* injects the test signal at INN.
Lbreak out fb 1G
Cinject inject fb 1
Vinject inject 0 dc 0 ac 1

.control
let pm_worst = 1000
* Over the follower's range, 0.15 V to full scale
foreach value 0.15 0.3 0.6 0.9 1.2
  alterparam level=$value
  reset
  op
  let guard_mv = (v(out) - $value) * 1000
  print guard_mv
  if abs(guard_mv) gt 20
    echo "guard failed at $value V: the follower is off its level"
    quit 1
  end
  ac dec 40 1k 100meg
  let loop = -v(out) / v(fb)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_deg find loop_deg at=unity_hz
  let pm_level = 180 + unity_deg
  let gbw_mhz = unity_hz / 1e6
  print gbw_mhz pm_level
  if pm_level lt pm_worst
    let pm_worst = pm_level
  end
end
let pm_deg = pm_worst
print pm_deg
.endc
.end
