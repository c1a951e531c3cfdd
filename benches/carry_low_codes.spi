* CODE pins of the carry_low bench, written by benches/gen_codes.py
* Code 543 through the wake-up, then 544, 543, 527, 528, 527, 519, 520, 519, 515, 516, 515, 513, 514, 513, with 2 ns edges through 1 kOhm
* PWL sources keep XSPICE out, which would cut trtol to 1.
Vcode9 code9_source 0 PWL(0 {dvdd})
Vcode8 code8_source 0 PWL(0 0)
Vcode7 code7_source 0 PWL(0 0)
Vcode6 code6_source 0 PWL(0 0)
Vcode5 code5_source 0 PWL(0 0 9.5u 0 {9.5u + 2n} {dvdd} 11.5u {dvdd} {11.5u + 2n} 0)
Vcode4 code4_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 11.5u 0 {11.5u + 2n} {dvdd} 13.5u {dvdd} {13.5u + 2n} 0 16.3u 0 {16.3u + 2n} {dvdd} 18.3u {dvdd} {18.3u + 2n} 0)
Vcode3 code3_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 11.5u 0 {11.5u + 2n} {dvdd} 16.3u {dvdd} {16.3u + 2n} 0 18.3u 0 {18.3u + 2n} {dvdd} 20.3u {dvdd} {20.3u + 2n} 0 22.9u 0 {22.9u + 2n} {dvdd} 24.9u {dvdd} {24.9u + 2n} 0)
Vcode2 code2_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 11.5u 0 {11.5u + 2n} {dvdd} 16.3u {dvdd} {16.3u + 2n} 0 18.3u 0 {18.3u + 2n} {dvdd} 22.9u {dvdd} {22.9u + 2n} 0 24.9u 0 {24.9u + 2n} {dvdd} 26.9u {dvdd} {26.9u + 2n} 0 29.3u 0 {29.3u + 2n} {dvdd} 31.3u {dvdd} {31.3u + 2n} 0)
Vcode1 code1_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 11.5u 0 {11.5u + 2n} {dvdd} 16.3u {dvdd} {16.3u + 2n} 0 18.3u 0 {18.3u + 2n} {dvdd} 22.9u {dvdd} {22.9u + 2n} 0 24.9u 0 {24.9u + 2n} {dvdd} 29.3u {dvdd} {29.3u + 2n} 0 31.3u 0 {31.3u + 2n} {dvdd} 33.3u {dvdd} {33.3u + 2n} 0 35.5u 0 {35.5u + 2n} {dvdd} 37.5u {dvdd} {37.5u + 2n} 0)
Vcode0 code0_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 11.5u 0 {11.5u + 2n} {dvdd} 16.3u {dvdd} {16.3u + 2n} 0 18.3u 0 {18.3u + 2n} {dvdd} 22.9u {dvdd} {22.9u + 2n} 0 24.9u 0 {24.9u + 2n} {dvdd} 29.3u {dvdd} {29.3u + 2n} 0 31.3u 0 {31.3u + 2n} {dvdd} 35.5u {dvdd} {35.5u + 2n} 0 37.5u 0 {37.5u + 2n} {dvdd})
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
* Codes at the ends of the walk, and its end, for the deck's guards and run length
.csparam wake_code=543
.csparam last_code=513
.param walk_end=39.5u
.csparam walk_end={walk_end}
