* CODE pins of the carry_low bench, written by benches/gen_codes.py
* Code 543 through the wake-up, then 544, 543, 527, 528, 527, 519, 520, 519, 515, 516, 515, 513, 514, 513, with 2 ns edges through 1 kOhm
* PWL sources keep XSPICE out, which would cut trtol to 1.
Vcode9 code9_source 0 PWL(0 {dvdd})
Vcode8 code8_source 0 PWL(0 0)
Vcode7 code7_source 0 PWL(0 0)
Vcode6 code6_source 0 PWL(0 0)
Vcode5 code5_source 0 PWL(0 0 9.5u 0 {9.5u + 2n} {dvdd} 12u {dvdd} {12u + 2n} 0)
Vcode4 code4_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 12u 0 {12u + 2n} {dvdd} 14.5u {dvdd} {14.5u + 2n} 0 17.8u 0 {17.8u + 2n} {dvdd} 20.3u {dvdd} {20.3u + 2n} 0)
Vcode3 code3_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 12u 0 {12u + 2n} {dvdd} 17.8u {dvdd} {17.8u + 2n} 0 20.3u 0 {20.3u + 2n} {dvdd} 22.8u {dvdd} {22.8u + 2n} 0 25.9u 0 {25.9u + 2n} {dvdd} 28.4u {dvdd} {28.4u + 2n} 0)
Vcode2 code2_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 12u 0 {12u + 2n} {dvdd} 17.8u {dvdd} {17.8u + 2n} 0 20.3u 0 {20.3u + 2n} {dvdd} 25.9u {dvdd} {25.9u + 2n} 0 28.4u 0 {28.4u + 2n} {dvdd} 30.9u {dvdd} {30.9u + 2n} 0 33.8u 0 {33.8u + 2n} {dvdd} 36.3u {dvdd} {36.3u + 2n} 0)
Vcode1 code1_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 12u 0 {12u + 2n} {dvdd} 17.8u {dvdd} {17.8u + 2n} 0 20.3u 0 {20.3u + 2n} {dvdd} 25.9u {dvdd} {25.9u + 2n} 0 28.4u 0 {28.4u + 2n} {dvdd} 33.8u {dvdd} {33.8u + 2n} 0 36.3u 0 {36.3u + 2n} {dvdd} 38.8u {dvdd} {38.8u + 2n} 0 41.5u 0 {41.5u + 2n} {dvdd} 44u {dvdd} {44u + 2n} 0)
Vcode0 code0_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 12u 0 {12u + 2n} {dvdd} 17.8u {dvdd} {17.8u + 2n} 0 20.3u 0 {20.3u + 2n} {dvdd} 25.9u {dvdd} {25.9u + 2n} 0 28.4u 0 {28.4u + 2n} {dvdd} 33.8u {dvdd} {33.8u + 2n} 0 36.3u 0 {36.3u + 2n} {dvdd} 41.5u {dvdd} {41.5u + 2n} 0 44u 0 {44u + 2n} {dvdd})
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
.param walk_end=46.5u
.csparam walk_end={walk_end}
