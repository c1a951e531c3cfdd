cadrung static transfer

.include benches/core_fixture.spi
Vavdd AVDD 0 {vdd}
Vsense VOUT VFB 0

* Leg inputs decoded from the swept code
Vcode code 0 0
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

* Every DC point starts from a cold operating point under the sign-off's HSPICE compatibility mode,
* so allow enough iterations to converge without gmin stepping.
.options reltol=1e-6 itl1=300
.control
* Sweep the codes of the end-point fit
dc Vcode 128 1023 1
let lsb = vref_level / 1024

* Guard the transfer against its own end points
* A sweep index is the code less 128, so 0, 384 and 895 are codes 128, 512 and 1023.
* The buffer's offset is untrimmed and moves with mismatch, so the guard leaves it out.
let low = v(VOUT)[0]
let high = v(VOUT)[895]
let gain_error_pct = ((high - low) / (895 * lsb) - 1) * 100
let guard_error_lsb = (v(VOUT)[384] - low - 384 * (high - low) / 895) / lsb
let offset_lsb = (low - 128 * lsb) / lsb
let iavdd_ua = -i(Vavdd)[384] * 1e6
print gain_error_pct
print guard_error_lsb
print offset_lsb
print iavdd_ua
if (abs(gain_error_pct) gt 2) or (abs(guard_error_lsb) gt 8) or (iavdd_ua lt 20) or (iavdd_ua gt 150)
  echo "guard failed: span, midscale level or AVDD current out of range"
  quit 1
end
wrdata static.txt v(VOUT)

* Report the CPU time against the budget
echo "static: CPU budget 60 s"
rusage time
.endc
.end
