* CODE pins of the carry bench, written by benches/gen_codes.py
* Code 767 through the wake-up, then 768, 767, 639, 640, 639, 575, 576, 575, 511, 512, 511, with 2 ns edges through 1 kOhm
* PWL sources keep XSPICE out, which would cut trtol to 1.
Vcode9 code9_source 0 PWL(0 {dvdd} 32.1u {dvdd} {32.1u + 2n} 0 35.8u 0 {35.8u + 2n} {dvdd} 38.3u {dvdd} {38.3u + 2n} 0)
Vcode8 code8_source 0 PWL(0 0 9.5u 0 {9.5u + 2n} {dvdd} 12u {dvdd} {12u + 2n} 0 32.1u 0 {32.1u + 2n} {dvdd} 35.8u {dvdd} {35.8u + 2n} 0 38.3u 0 {38.3u + 2n} {dvdd})
Vcode7 code7_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 12u 0 {12u + 2n} {dvdd} 14.5u {dvdd} {14.5u + 2n} 0 18.4u 0 {18.4u + 2n} {dvdd} 20.9u {dvdd} {20.9u + 2n} 0 32.1u 0 {32.1u + 2n} {dvdd} 35.8u {dvdd} {35.8u + 2n} 0 38.3u 0 {38.3u + 2n} {dvdd})
Vcode6 code6_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 12u 0 {12u + 2n} {dvdd} 18.4u {dvdd} {18.4u + 2n} 0 20.9u 0 {20.9u + 2n} {dvdd} 23.4u {dvdd} {23.4u + 2n} 0 27.1u 0 {27.1u + 2n} {dvdd} 29.6u {dvdd} {29.6u + 2n} 0 32.1u 0 {32.1u + 2n} {dvdd} 35.8u {dvdd} {35.8u + 2n} 0 38.3u 0 {38.3u + 2n} {dvdd})
Vcode5 code5_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 12u 0 {12u + 2n} {dvdd} 18.4u {dvdd} {18.4u + 2n} 0 20.9u 0 {20.9u + 2n} {dvdd} 27.1u {dvdd} {27.1u + 2n} 0 29.6u 0 {29.6u + 2n} {dvdd} 35.8u {dvdd} {35.8u + 2n} 0 38.3u 0 {38.3u + 2n} {dvdd})
Vcode4 code4_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 12u 0 {12u + 2n} {dvdd} 18.4u {dvdd} {18.4u + 2n} 0 20.9u 0 {20.9u + 2n} {dvdd} 27.1u {dvdd} {27.1u + 2n} 0 29.6u 0 {29.6u + 2n} {dvdd} 35.8u {dvdd} {35.8u + 2n} 0 38.3u 0 {38.3u + 2n} {dvdd})
Vcode3 code3_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 12u 0 {12u + 2n} {dvdd} 18.4u {dvdd} {18.4u + 2n} 0 20.9u 0 {20.9u + 2n} {dvdd} 27.1u {dvdd} {27.1u + 2n} 0 29.6u 0 {29.6u + 2n} {dvdd} 35.8u {dvdd} {35.8u + 2n} 0 38.3u 0 {38.3u + 2n} {dvdd})
Vcode2 code2_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 12u 0 {12u + 2n} {dvdd} 18.4u {dvdd} {18.4u + 2n} 0 20.9u 0 {20.9u + 2n} {dvdd} 27.1u {dvdd} {27.1u + 2n} 0 29.6u 0 {29.6u + 2n} {dvdd} 35.8u {dvdd} {35.8u + 2n} 0 38.3u 0 {38.3u + 2n} {dvdd})
Vcode1 code1_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 12u 0 {12u + 2n} {dvdd} 18.4u {dvdd} {18.4u + 2n} 0 20.9u 0 {20.9u + 2n} {dvdd} 27.1u {dvdd} {27.1u + 2n} 0 29.6u 0 {29.6u + 2n} {dvdd} 35.8u {dvdd} {35.8u + 2n} 0 38.3u 0 {38.3u + 2n} {dvdd})
Vcode0 code0_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 12u 0 {12u + 2n} {dvdd} 18.4u {dvdd} {18.4u + 2n} 0 20.9u 0 {20.9u + 2n} {dvdd} 27.1u {dvdd} {27.1u + 2n} 0 29.6u 0 {29.6u + 2n} {dvdd} 35.8u {dvdd} {35.8u + 2n} 0 38.3u 0 {38.3u + 2n} {dvdd})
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
.csparam wake_code=767
.csparam last_code=511
.param walk_end=40.8u
.csparam walk_end={walk_end}
