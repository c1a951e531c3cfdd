v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power-down level shifter, parks without DVDD} -500 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PDB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=DVDD}
T {M1, M2: DVDD inverter, L=0.5 for low hot leakage} 80 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=PDB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=AVSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=AVSS}
T {input complement} 80 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=M3 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=LATCH}
C {lab_pin.sym} 720 30 0 1 {name=l11 lab=LATCHB}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=AVDD}
T {weaker than M4 so a bare AVDD ramp lands in power-down} 780 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=LATCHB}
C {lab_pin.sym} 1420 30 0 1 {name=l15 lab=LATCH}
C {lab_pin.sym} 1420 0 0 1 {name=l16 lab=AVDD}
T {latch load, M6 wins 3x at fs -40 C} 1480 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 200 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l17 lab=LATCHB}
C {lab_pin.sym} 680 200 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 720 230 0 1 {name=l19 lab=AVSS}
C {lab_pin.sym} 720 200 0 1 {name=l20 lab=AVSS}
T {flips the latch from DVDD 1.62 V at fs -40 C} 780 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l21 lab=LATCH}
C {lab_pin.sym} 1380 200 0 0 {name=l22 lab=PDB}
C {lab_pin.sym} 1420 230 0 1 {name=l23 lab=AVSS}
C {lab_pin.sym} 1420 200 0 1 {name=l24 lab=AVSS}
T {same as M5} 1480 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 400 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l25 lab=LATCHB}
C {lab_pin.sym} 680 400 0 0 {name=l26 lab=LATCH}
C {lab_pin.sym} 720 430 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 720 400 0 1 {name=l28 lab=AVSS}
T {clears LATCHB once the weak pull-up raises LATCH} 780 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=M8 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=AVSS}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=PULL1}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=AVDD}
T {M8 to M13: weak pull-up to power-down, below 0.5 uA while active} 2180 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 200 0 0 {name=M9 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l33 lab=PULL1}
C {lab_pin.sym} 2080 200 0 0 {name=l34 lab=AVSS}
C {lab_pin.sym} 2120 230 0 1 {name=l35 lab=PULL2}
C {lab_pin.sym} 2120 200 0 1 {name=l36 lab=AVDD}
T {weak pull-up} 2180 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 400 0 0 {name=M10 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l37 lab=PULL2}
C {lab_pin.sym} 2080 400 0 0 {name=l38 lab=AVSS}
C {lab_pin.sym} 2120 430 0 1 {name=l39 lab=PULL3}
C {lab_pin.sym} 2120 400 0 1 {name=l40 lab=AVDD}
T {weak pull-up} 2180 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 600 0 0 {name=M11 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l41 lab=PULL3}
C {lab_pin.sym} 2080 600 0 0 {name=l42 lab=AVSS}
C {lab_pin.sym} 2120 630 0 1 {name=l43 lab=PULL4}
C {lab_pin.sym} 2120 600 0 1 {name=l44 lab=AVDD}
T {weak pull-up} 2180 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 800 0 0 {name=M12 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l45 lab=PULL4}
C {lab_pin.sym} 2080 800 0 0 {name=l46 lab=AVSS}
C {lab_pin.sym} 2120 830 0 1 {name=l47 lab=PULL5}
C {lab_pin.sym} 2120 800 0 1 {name=l48 lab=AVDD}
T {weak pull-up} 2180 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1000 0 0 {name=M13 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l49 lab=PULL5}
C {lab_pin.sym} 2080 1000 0 0 {name=l50 lab=AVSS}
C {lab_pin.sym} 2120 1030 0 1 {name=l51 lab=LATCH}
C {lab_pin.sym} 2120 1000 0 1 {name=l52 lab=AVDD}
T {weak pull-up} 2180 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l53 lab=AVDD}
C {lab_pin.sym} -20 500 0 0 {name=l54 lab=LATCH}
C {lab_pin.sym} 20 530 0 1 {name=l55 lab=PD_AVB}
C {lab_pin.sym} 20 500 0 1 {name=l56 lab=AVDD}
T {drives the PD_AV inverter and 20 fF outside} 80 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 700 0 0 {name=M15 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l57 lab=PD_AVB}
C {lab_pin.sym} -20 700 0 0 {name=l58 lab=LATCH}
C {lab_pin.sym} 20 730 0 1 {name=l59 lab=AVSS}
C {lab_pin.sym} 20 700 0 1 {name=l60 lab=AVSS}
T {PD_AVB inverter} 80 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 700 0 0 {name=M16 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l61 lab=AVDD}
C {lab_pin.sym} 680 700 0 0 {name=l62 lab=PD_AVB}
C {lab_pin.sym} 720 730 0 1 {name=l63 lab=PD_AV}
C {lab_pin.sym} 720 700 0 1 {name=l64 lab=AVDD}
T {PD_AV follows AVDD into 0.3 pF of PARK gates} 780 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 900 0 0 {name=M17 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l65 lab=PD_AV}
C {lab_pin.sym} 680 900 0 0 {name=l66 lab=PD_AVB}
C {lab_pin.sym} 720 930 0 1 {name=l67 lab=AVSS}
C {lab_pin.sym} 720 900 0 1 {name=l68 lab=AVSS}
T {PD_AV falls in a few ns into 0.3 pF} 780 890 0 0 0.2 0.2 {}
C {capa.sym} 2800 0 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l69 lab=LATCH}
C {lab_pin.sym} 2800 30 0 0 {name=l70 lab=AVSS}
T {wire load estimate} 2820 -10 0 0 0.2 0.2 {}
C {capa.sym} 2800 200 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 2800 170 0 0 {name=l71 lab=LATCHB}
C {lab_pin.sym} 2800 230 0 0 {name=l72 lab=AVSS}
T {wire load estimate} 2820 190 0 0 0.2 0.2 {}
C {capa.sym} 2800 400 0 0 {name=C3 value=2f m=1}
C {lab_pin.sym} 2800 370 0 0 {name=l73 lab=PDB}
C {lab_pin.sym} 2800 430 0 0 {name=l74 lab=AVSS}
T {wire load estimate} 2820 390 0 0 0.2 0.2 {}
C {capa.sym} 2800 600 0 0 {name=C4 value=5f m=1}
C {lab_pin.sym} 2800 570 0 0 {name=l75 lab=PD_AVB}
C {lab_pin.sym} 2800 630 0 0 {name=l76 lab=AVSS}
T {wire load estimate} 2820 590 0 0 0.2 0.2 {}
C {capa.sym} 2800 800 0 0 {name=C5 value=5f m=1}
C {lab_pin.sym} 2800 770 0 0 {name=l77 lab=PD_AV}
C {lab_pin.sym} 2800 830 0 0 {name=l78 lab=AVSS}
T {wire load estimate} 2820 790 0 0 0.2 0.2 {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=PD}
C {opin.sym} -500 20 0 0 {name=p2 lab=PD_AV}
C {opin.sym} -500 40 0 0 {name=p3 lab=PD_AVB}
C {iopin.sym} -500 60 0 0 {name=p4 lab=DVDD}
C {iopin.sym} -500 80 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -500 100 0 0 {name=p6 lab=AVSS}
