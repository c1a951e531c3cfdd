v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DVDD to AVDD level shifter with park} -500 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=INB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=DVDD}
T {M1, M2: DVDD inverter, L=0.5 for low hot leakage} 80 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=INB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=AVSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=AVSS}
T {input complement} 80 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 720 30 0 1 {name=l11 lab=OUTB}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=AVDD}
T {M3, M4: weak latch load, M6 and M7 win 3x at fs -40 C} 780 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=OUTB}
C {lab_pin.sym} 1420 30 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 1420 0 0 1 {name=l16 lab=AVDD}
T {latch load} 1480 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 200 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l17 lab=OUTB}
C {lab_pin.sym} 680 200 0 0 {name=l18 lab=PARKB}
C {lab_pin.sym} 720 230 0 1 {name=l19 lab=STACK}
C {lab_pin.sym} 720 200 0 1 {name=l20 lab=AVSS}
T {PARK cut, as wide as M6, gate at full AVDD} 780 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 400 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l21 lab=STACK}
C {lab_pin.sym} 680 400 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 720 430 0 1 {name=l23 lab=AVSS}
C {lab_pin.sym} 720 400 0 1 {name=l24 lab=AVSS}
T {flips the latch from DVDD 1.62 V at fs -40 C} 780 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 1380 200 0 0 {name=l26 lab=INB}
C {lab_pin.sym} 1420 230 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 1420 200 0 1 {name=l28 lab=AVSS}
T {matches M6 on the OUT side} 1480 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 400 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 1380 400 0 0 {name=l30 lab=PARK}
C {lab_pin.sym} 1420 430 0 1 {name=l31 lab=AVSS}
C {lab_pin.sym} 1420 400 0 1 {name=l32 lab=AVSS}
T {holds OUT low against M4 without DVDD} 1480 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=M9 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=PARK}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=PARKB}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=AVDD}
T {M9, M10: minimum PARKB inverter, PARK edges are slow} 80 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 700 0 0 {name=M10 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l37 lab=PARKB}
C {lab_pin.sym} -20 700 0 0 {name=l38 lab=PARK}
C {lab_pin.sym} 20 730 0 1 {name=l39 lab=AVSS}
C {lab_pin.sym} 20 700 0 1 {name=l40 lab=AVSS}
T {PARKB inverter} 80 690 0 0 0.2 0.2 {}
C {capa.sym} 2000 0 0 0 {name=C1 value=5f m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 2000 30 0 0 {name=l42 lab=AVSS}
T {wire load estimate} 2020 -10 0 0 0.2 0.2 {}
C {capa.sym} 2000 200 0 0 {name=C2 value=5f m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l43 lab=OUTB}
C {lab_pin.sym} 2000 230 0 0 {name=l44 lab=AVSS}
T {wire load estimate} 2020 190 0 0 0.2 0.2 {}
C {capa.sym} 2000 400 0 0 {name=C3 value=2f m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l45 lab=INB}
C {lab_pin.sym} 2000 430 0 0 {name=l46 lab=AVSS}
T {wire load estimate} 2020 390 0 0 0.2 0.2 {}
C {capa.sym} 2000 600 0 0 {name=C4 value=2f m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l47 lab=PARKB}
C {lab_pin.sym} 2000 630 0 0 {name=l48 lab=AVSS}
T {wire load estimate} 2020 590 0 0 0.2 0.2 {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=IN}
C {opin.sym} -500 20 0 0 {name=p2 lab=OUT}
C {opin.sym} -500 40 0 0 {name=p3 lab=OUTB}
C {ipin.sym} -500 60 0 0 {name=p4 lab=PARK}
C {iopin.sym} -500 80 0 0 {name=p5 lab=DVDD}
C {iopin.sym} -500 100 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -500 120 0 0 {name=p7 lab=AVSS}
