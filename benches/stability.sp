cadrung buffer loop gain at codes 128, 512 and 1023

.param code=512
.include benches/core_fixture.spi
.include benches/core_code.spi
Vavdd AVDD 0 {vdd}

* Break the loop for AC only
* The inductor holds the follower's DC point and the capacitor injects the test signal at INN.
Lbreak VOUT VFB 1G
Cinject inject VFB 1
Vinject inject 0 dc 0 ac 1

.control
let pm_worst = 1000
foreach level 128 512 1023
  alterparam code=$level
  reset
  op
  let iavdd_ua = -i(Vavdd) * 1e6
  let guard_error_lsb = (v(VOUT) - $level * vref_level / 1024) / (vref_level / 1024)
  print guard_error_lsb iavdd_ua
  if (abs(guard_error_lsb) gt 8) or (iavdd_ua lt 20) or (iavdd_ua gt 150)
    echo "guard failed at code $level: output level or AVDD current out of range"
    quit 1
  end
  ac dec 40 1k 100meg
  let loop = -v(VOUT) / v(VFB)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_deg find loop_deg at=unity_hz
  let pm_deg_code = 180 + unity_deg
  let gbw_mhz = unity_hz / 1e6
  print gbw_mhz pm_deg_code
  if pm_deg_code lt pm_worst
    let pm_worst = pm_deg_code
  end
end
let pm_deg = pm_worst
print pm_deg

* Report the CPU time against the budget
echo "stability: CPU budget 20 s"
rusage time
.endc
.end
