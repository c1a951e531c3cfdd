* Static CODE inputs through 1 kOhm

.func bit(value, index) {floor(value / 2**index + 1e-6) - 2 * floor(value / 2**(index + 1) + 1e-6)}
Vcode9 code9_source 0 {dvdd * bit(code, 9)}
Vcode8 code8_source 0 {dvdd * bit(code, 8)}
Vcode7 code7_source 0 {dvdd * bit(code, 7)}
Vcode6 code6_source 0 {dvdd * bit(code, 6)}
Vcode5 code5_source 0 {dvdd * bit(code, 5)}
Vcode4 code4_source 0 {dvdd * bit(code, 4)}
Vcode3 code3_source 0 {dvdd * bit(code, 3)}
Vcode2 code2_source 0 {dvdd * bit(code, 2)}
Vcode1 code1_source 0 {dvdd * bit(code, 1)}
Vcode0 code0_source 0 {dvdd * bit(code, 0)}
Rcode9 code9_source CODE_9 1k
Rcode8 code8_source CODE_8 1k
Rcode7 code7_source CODE_7 1k
Rcode6 code6_source CODE_6 1k
Rcode5 code5_source CODE_5 1k
Rcode4 code4_source CODE_4 1k
Rcode3 code3_source CODE_3 1k
Rcode2 code2_source CODE_2 1k
Rcode1 code1_source CODE_1 1k
Rcode0 code0_source CODE_0 1k
