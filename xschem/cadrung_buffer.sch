v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1, M2: 900 um2 each, 0.61 mV of offset sigma at the kit's 13 mV um for the PMOS Vgs; W/L 25 near weak inversion, gm/Id 12 at 10 uA each, for 4.4 times the gm of the former 16/7 pair. Body on tail: a body on AVDD would add 0.5 V of headroom but couples AVDD into INP through 0.19 pF of gate-to-well capacitance (32 dB of AVDD rejection)} 0 -260 0 0 0.2 0.2 {}
T {M3, M4: W/L 20 keeps their gate 0.3 V under the tail at 0 V in at every corner, so the pair stays saturated down to code 0; 720 um2 each for 0.42 mV of offset sigma at the kit's 8 mV um, 0.5 mV referred to the input. Their gm, 1.2 times the pair's, gives three quarters of the buffer's thermal noise power. They idle within 55 mV of stage1, so the systematic offset is under 0.25 mV. At 1280 um2 their gates took 0.35 us longer to recharge at the clamp release at ss} 0 50 0 0 0.2 0.2 {}
T {M5: ten PBIAS units, 20 uA tail. Its slew into C1, 5 V/us, stays under that of M11 into 5 pF and C1, 5.5 V/us, so stage1 never runs ahead of OUT on a rising step: at 24 uA the full-scale step overshoots 65 LSB} 0 -560 0 0 0.2 0.2 {}
T {enable switch, 30 mV at 20 uA} 800 -560 0 0 0.2 0.2 {}
T {M11: twenty-five PBIAS units for 50 uA. While OUT is clamped, M32 sinks it beside the clamp} 0 -1060 0 0 0.2 0.2 {}
T {enable switch, small to limit the charge put on OUT at enable} 1700 -1060 0 0 0.2 0.2 {}
T {M32: ten units of W/L 20 for 50 uA, gm/Id 17, the output pole near 25 MHz. In triode at stage1's top they set the floor at code 0, 8.7 mV at tt} 500 250 0 0 0.2 0.2 {}
T {about 11 kOhm, puts the zero near the output pole} 600 -150 0 0 0.2 0.2 {}
T {about 4 pF for 3.4 to 6.1 MHz and 83 deg or more, MIM stays linear over the whole output swing where a MOS cap would not; four 22.5 um squares, since the kit's generator draws none over 30 um} 800 -150 0 0 0.2 0.2 {}
T {M40, M41: minimum inverter for ENB} -800 -260 0 0 0.2 0.2 {}
T {M42 to M44: small parks, tail, stage1 and mirror to AVSS when off} -800 250 0 0 0.2 0.2 {}
T {M45: small park, tail_supply to AVDD when off} -500 -260 0 0 0.2 0.2 {}
T {M46 parks pullup at AVSS, where the clamp holds OUT, so the enable puts no charge on OUT} -340 -120 0 0 0.2 0.2 {}
T {M47: small, like the parks. It grounds the mirror while OUT is clamped, so stage1 rests at its top and the output NMOS sinks the pull-up beside the clamp. VOUT then rises from below at release.} -340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 L=6 W=150 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=M2 L=6 W=150 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M3 L=6 W=120 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M4 L=6 W=120 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -500 0 0 {name=M5 L=4 W=4 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -500 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -800 0 0 {name=M11 L=4 W=4 nf=1 mult=25
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -1000 0 0 {name=M31 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 300 0 0 {name=M32 L=2 W=40 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 600 -100 0 0 {name=R1 W=1.41 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=C1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=4 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 -200 0 0 {name=M40 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 0 0 0 {name=M41 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 300 0 0 {name=M42 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -640 300 0 0 {name=M43 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 300 0 0 {name=M44 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 -200 0 0 {name=M45 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -340 -200 0 0 {name=M46 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -320 300 0 0 {name=M47 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=stage1}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=tail}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=tail}
C {lab_pin.sym} 220 -170 0 0 {name=l5 lab=mirror}
C {lab_pin.sym} 220 -230 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 180 -200 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=tail}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=mirror}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=AVSS}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=mirror}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=AVSS}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=stage1}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=AVSS}
C {lab_pin.sym} 180 0 0 0 {name=l15 lab=mirror}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=AVSS}
C {lab_pin.sym} 20 -470 0 0 {name=l17 lab=tail_supply}
C {lab_pin.sym} 20 -530 0 0 {name=l18 lab=AVDD}
C {lab_pin.sym} -20 -500 0 0 {name=l19 lab=PBIAS}
C {lab_pin.sym} 20 -500 0 0 {name=l20 lab=AVDD}
C {lab_pin.sym} 820 -470 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 820 -530 0 0 {name=l38 lab=tail_supply}
C {lab_pin.sym} 780 -500 0 0 {name=l39 lab=ENB}
C {lab_pin.sym} 820 -500 0 0 {name=l40 lab=AVDD}
C {lab_pin.sym} 20 -770 0 0 {name=l41 lab=pullup}
C {lab_pin.sym} 20 -830 0 0 {name=l42 lab=AVDD}
C {lab_pin.sym} -20 -800 0 0 {name=l43 lab=PBIAS}
C {lab_pin.sym} 20 -800 0 0 {name=l44 lab=AVDD}
C {lab_pin.sym} 1720 -970 0 0 {name=l121 lab=OUT}
C {lab_pin.sym} 1720 -1030 0 0 {name=l122 lab=pullup}
C {lab_pin.sym} 1680 -1000 0 0 {name=l123 lab=ENB}
C {lab_pin.sym} 1720 -1000 0 0 {name=l124 lab=AVDD}
C {lab_pin.sym} 520 270 0 0 {name=l125 lab=OUT}
C {lab_pin.sym} 520 330 0 0 {name=l126 lab=AVSS}
C {lab_pin.sym} 480 300 0 0 {name=l127 lab=stage1}
C {lab_pin.sym} 520 300 0 0 {name=l128 lab=AVSS}
C {lab_pin.sym} 600 -130 0 0 {name=l157 lab=stage1}
C {lab_pin.sym} 600 -70 0 0 {name=l158 lab=comp}
C {lab_pin.sym} 580 -100 0 0 {name=l159 lab=AVSS}
C {lab_pin.sym} 800 -130 0 0 {name=l160 lab=comp}
C {lab_pin.sym} 800 -70 0 0 {name=l161 lab=OUT}
C {lab_pin.sym} -780 -170 0 0 {name=l162 lab=ENB}
C {lab_pin.sym} -780 -230 0 0 {name=l163 lab=AVDD}
C {lab_pin.sym} -820 -200 0 0 {name=l164 lab=EN}
C {lab_pin.sym} -780 -200 0 0 {name=l165 lab=AVDD}
C {lab_pin.sym} -780 -30 0 0 {name=l166 lab=ENB}
C {lab_pin.sym} -780 30 0 0 {name=l167 lab=AVSS}
C {lab_pin.sym} -820 0 0 0 {name=l168 lab=EN}
C {lab_pin.sym} -780 0 0 0 {name=l169 lab=AVSS}
C {lab_pin.sym} -780 270 0 0 {name=l170 lab=tail}
C {lab_pin.sym} -780 330 0 0 {name=l171 lab=AVSS}
C {lab_pin.sym} -820 300 0 0 {name=l172 lab=ENB}
C {lab_pin.sym} -780 300 0 0 {name=l173 lab=AVSS}
C {lab_pin.sym} -620 270 0 0 {name=l174 lab=stage1}
C {lab_pin.sym} -620 330 0 0 {name=l175 lab=AVSS}
C {lab_pin.sym} -660 300 0 0 {name=l176 lab=ENB}
C {lab_pin.sym} -620 300 0 0 {name=l177 lab=AVSS}
C {lab_pin.sym} -460 270 0 0 {name=l178 lab=mirror}
C {lab_pin.sym} -460 330 0 0 {name=l179 lab=AVSS}
C {lab_pin.sym} -500 300 0 0 {name=l180 lab=ENB}
C {lab_pin.sym} -460 300 0 0 {name=l181 lab=AVSS}
C {lab_pin.sym} -480 -170 0 0 {name=l182 lab=tail_supply}
C {lab_pin.sym} -480 -230 0 0 {name=l183 lab=AVDD}
C {lab_pin.sym} -520 -200 0 0 {name=l184 lab=EN}
C {lab_pin.sym} -480 -200 0 0 {name=l185 lab=AVDD}
C {lab_pin.sym} -320 -170 0 0 {name=l186 lab=AVSS}
C {lab_pin.sym} -320 -230 0 0 {name=l187 lab=pullup}
C {lab_pin.sym} -360 -200 0 0 {name=l188 lab=ENB}
C {lab_pin.sym} -320 -200 0 0 {name=l189 lab=AVSS}
C {lab_pin.sym} -300 270 0 0 {name=l212 lab=mirror}
C {lab_pin.sym} -300 330 0 0 {name=l213 lab=AVSS}
C {lab_pin.sym} -340 300 0 0 {name=l214 lab=CLAMP}
C {lab_pin.sym} -300 300 0 0 {name=l215 lab=AVSS}
C {ipin.sym} -1200 -500 0 0 {name=p1 lab=INP}
C {ipin.sym} -1200 -480 0 0 {name=p2 lab=INN}
C {opin.sym} -1200 -460 0 0 {name=p3 lab=OUT}
C {ipin.sym} -1200 -440 0 0 {name=p4 lab=EN}
C {ipin.sym} -1200 -420 0 0 {name=p5 lab=PBIAS}
C {ipin.sym} -1200 -400 0 0 {name=p6 lab=NBIAS}
C {iopin.sym} -1200 -380 0 0 {name=p7 lab=AVDD}
C {iopin.sym} -1200 -360 0 0 {name=p8 lab=AVSS}
C {ipin.sym} -1200 -340 0 0 {name=p9 lab=CLAMP}
