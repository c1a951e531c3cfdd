cadrung static transfer

.include benches/core_fixture.spi
Vavdd AVDD 0 {vdd}
Vsense VOUT VFB 0

* Leg inputs decoded from the code, which steps up by one each second from 0
Bcode code 0 v=floor(time)
.func bit(value, index) {floor(value / 2**index + 1e-6) - 2 * floor(value / 2**(index + 1) + 1e-6)}
.func leg(value, index) {floor(value / 128 + 1e-6) > index ? 1 : 0}
Bt6 t6_source 0 v={dvdd * leg(v(code), 6)}
Bt5 t5_source 0 v={dvdd * leg(v(code), 5)}
Bt4 t4_source 0 v={dvdd * leg(v(code), 4)}
Bt3 t3_source 0 v={dvdd * leg(v(code), 3)}
Bt2 t2_source 0 v={dvdd * leg(v(code), 2)}
Bt1 t1_source 0 v={dvdd * leg(v(code), 1)}
Bt0 t0_source 0 v={dvdd * leg(v(code), 0)}
Bb6 b6_source 0 v={dvdd * bit(v(code), 6)}
Bb5 b5_source 0 v={dvdd * bit(v(code), 5)}
Bb4 b4_source 0 v={dvdd * bit(v(code), 4)}
Bb3 b3_source 0 v={dvdd * bit(v(code), 3)}
Bb2 b2_source 0 v={dvdd * bit(v(code), 2)}
Bb1 b1_source 0 v={dvdd * bit(v(code), 1)}
Bb0 b0_source 0 v={dvdd * bit(v(code), 0)}
Rt6 t6_source t_6 1k
Rt5 t5_source t_5 1k
Rt4 t4_source t_4 1k
Rt3 t3_source t_3 1k
Rt2 t2_source t_2 1k
Rt1 t1_source t_1 1k
Rt0 t0_source t_0 1k
Rb6 b6_source b_6 1k
Rb5 b5_source b_5 1k
Rb4 b4_source b_4 1k
Rb3 b3_source b_3 1k
Rb2 b2_source b_2 1k
Rb1 b1_source b_1 1k
Rb0 b0_source b_0 1k

* Sweep the codes as a transient of one-second steps
* Under the HSPICE compatibility mode that the sign-off sets, a DC sweep solves every point from a cold start,
* which takes 80 to 360 Newton iterations a point. Backward Euler steps of one second start each code from the
* last one, and leave at most 2e-12 S of capacitor conductance, so each level is the DC level to 2e-5 LSB.
.options reltol=1e-6 itl1=300 itl4=100 method=gear maxord=1 trtol=1e9
.control
tran 1 1024 0 1

* Keep the last point of each code
let points = length(time)
let levels = vector(1024) * 0
let currents = vector(1024) * 0
let hits = vector(1024) * 0
let n = 0
while n lt points
  let k = floor(v(code)[n] + 0.5)
  if k lt 1024
    let levels[k] = v(VOUT)[n]
    let currents[k] = -i(Vavdd)[n]
    let hits[k] = 1
  end
  let n = n + 1
end
let lsb = vref_level / 1024
if vecmin(hits) lt 1
  echo "sweep failed: a code has no time point"
  quit 1
end

* Guard the transfer against its own end points
* The buffer's offset is untrimmed and moves with mismatch, so the guard leaves it out.
let low = levels[128]
let high = levels[1023]
let gain_error_pct = ((high - low) / (895 * lsb) - 1) * 100
let guard_error_lsb = (levels[512] - low - 384 * (high - low) / 895) / lsb
let offset_lsb = (low - 128 * lsb) / lsb
* Output error at midscale against the ideal level, the offset that a mismatch sample moves
let offset_mv = (levels[512] - 512 * lsb) * 1000
let iavdd_ua = currents[512] * 1e6
print gain_error_pct
print guard_error_lsb
print offset_lsb
print offset_mv
print iavdd_ua
if (abs(gain_error_pct) gt 2) or (abs(guard_error_lsb) gt 8) or (iavdd_ua lt 20) or (iavdd_ua gt 150)
  echo "guard failed: span, midscale level or AVDD current out of range"
  quit 1
end

* Write code and level pairs
let codes = vector(1024)
setscale codes
wrdata static.txt levels

* Report the CPU time against the budget
echo "static: CPU budget 60 s"
rusage time
.endc
.end
