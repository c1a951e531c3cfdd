* Leg inputs for a fixed code through 1 kOhm

.func bit(value, index) {floor(value / 2**index + 1e-6) - 2 * floor(value / 2**(index + 1) + 1e-6)}
.func leg(value, index) {floor(value / 128 + 1e-6) > index ? 1 : 0}
Vt6 t6_source 0 {dvdd * leg(code, 6)}
Vt5 t5_source 0 {dvdd * leg(code, 5)}
Vt4 t4_source 0 {dvdd * leg(code, 4)}
Vt3 t3_source 0 {dvdd * leg(code, 3)}
Vt2 t2_source 0 {dvdd * leg(code, 2)}
Vt1 t1_source 0 {dvdd * leg(code, 1)}
Vt0 t0_source 0 {dvdd * leg(code, 0)}
Vb6 b6_source 0 {dvdd * bit(code, 6)}
Vb5 b5_source 0 {dvdd * bit(code, 5)}
Vb4 b4_source 0 {dvdd * bit(code, 4)}
Vb3 b3_source 0 {dvdd * bit(code, 3)}
Vb2 b2_source 0 {dvdd * bit(code, 2)}
Vb1 b1_source 0 {dvdd * bit(code, 1)}
Vb0 b0_source 0 {dvdd * bit(code, 0)}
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
