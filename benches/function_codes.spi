* CODE pins of the function bench, written by benches/gen_codes.py
* Code 128 through the wake-up, then 256, 511, 512, 640, 768, 1023, with 2 ns edges through 1 kOhm
* PWL sources keep XSPICE out, which would cut trtol to 1.
Vcode9 code9_source 0 PWL(0 0 18.5u 0 {18.5u + 2n} {dvdd})
Vcode8 code8_source 0 PWL(0 0 9.5u 0 {9.5u + 2n} {dvdd} 18.5u {dvdd} {18.5u + 2n} 0 26.5u 0 {26.5u + 2n} {dvdd})
Vcode7 code7_source 0 PWL(0 {dvdd} 9.5u {dvdd} {9.5u + 2n} 0 14u 0 {14u + 2n} {dvdd} 18.5u {dvdd} {18.5u + 2n} 0 22u 0 {22u + 2n} {dvdd} 26.5u {dvdd} {26.5u + 2n} 0 31u 0 {31u + 2n} {dvdd})
Vcode6 code6_source 0 PWL(0 0 14u 0 {14u + 2n} {dvdd} 18.5u {dvdd} {18.5u + 2n} 0 31u 0 {31u + 2n} {dvdd})
Vcode5 code5_source 0 PWL(0 0 14u 0 {14u + 2n} {dvdd} 18.5u {dvdd} {18.5u + 2n} 0 31u 0 {31u + 2n} {dvdd})
Vcode4 code4_source 0 PWL(0 0 14u 0 {14u + 2n} {dvdd} 18.5u {dvdd} {18.5u + 2n} 0 31u 0 {31u + 2n} {dvdd})
Vcode3 code3_source 0 PWL(0 0 14u 0 {14u + 2n} {dvdd} 18.5u {dvdd} {18.5u + 2n} 0 31u 0 {31u + 2n} {dvdd})
Vcode2 code2_source 0 PWL(0 0 14u 0 {14u + 2n} {dvdd} 18.5u {dvdd} {18.5u + 2n} 0 31u 0 {31u + 2n} {dvdd})
Vcode1 code1_source 0 PWL(0 0 14u 0 {14u + 2n} {dvdd} 18.5u {dvdd} {18.5u + 2n} 0 31u 0 {31u + 2n} {dvdd})
Vcode0 code0_source 0 PWL(0 0 14u 0 {14u + 2n} {dvdd} 18.5u {dvdd} {18.5u + 2n} 0 31u 0 {31u + 2n} {dvdd})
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
.csparam wake_code=128
.csparam last_code=1023
.param walk_end=35.5u
.csparam walk_end={walk_end}
