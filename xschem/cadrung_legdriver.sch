v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {thermometer leg gate driver, delayed to match the binary section} -400 -250 0 0 0.3 0.3 {}
T {the leg turns on as TAP arrives and off as END arrives, both lines together} -400 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=AB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M2 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=AB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=AVSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=AVSS}
T {light load on the shifter, drives the line's 60 fF input} -60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -60 0 0 {name=R1 W=1.41 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -90 0 0 {name=l9 lab=AB}
C {lab_pin.sym} 300 -30 0 0 {name=l10 lab=LINE1}
C {lab_pin.sym} 280 -60 0 0 {name=l11 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 420 -60 0 0 {name=R2 W=1.41 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -90 0 0 {name=l12 lab=LINE1}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=TAP}
C {lab_pin.sym} 400 -60 0 0 {name=l14 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 540 -60 0 0 {name=R3 W=1.41 L=600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 -90 0 0 {name=l15 lab=TAP}
C {lab_pin.sym} 540 -30 0 0 {name=l16 lab=END}
C {lab_pin.sym} 520 -60 0 0 {name=l17 lab=AVSS}
T {delay line in the ladder unit's poly, W=1.41: its own body capacitance sets the delay,} 280 -180 0 0 0.2 0.2 {}
T {so it tracks the binary section's R x C over corners and temperature} 280 -160 0 0 0.2 0.2 {}
T {tap at 300 um and end at 900 um, matched to the binary section of the extracted ladder at tt, ss and ff} 280 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l19 lab=AVDD}
C {lab_pin.sym} 680 0 0 0 {name=l20 lab=TAP}
C {lab_pin.sym} 720 30 0 1 {name=l21 lab=E1}
C {lab_pin.sym} 720 0 0 1 {name=l22 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 200 0 0 {name=M4 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l23 lab=E1}
C {lab_pin.sym} 680 200 0 0 {name=l24 lab=TAP}
C {lab_pin.sym} 720 230 0 1 {name=l25 lab=AVSS}
C {lab_pin.sym} 720 200 0 1 {name=l26 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l27 lab=AVDD}
C {lab_pin.sym} 880 0 0 0 {name=l28 lab=END}
C {lab_pin.sym} 920 30 0 1 {name=l29 lab=E2}
C {lab_pin.sym} 920 0 0 1 {name=l30 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 200 0 0 {name=M6 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l31 lab=E2}
C {lab_pin.sym} 880 200 0 0 {name=l32 lab=END}
C {lab_pin.sym} 920 230 0 1 {name=l33 lab=AVSS}
C {lab_pin.sym} 920 200 0 1 {name=l34 lab=AVSS}
T {squaring stages, PMOS at 4 x NMOS for a threshold near AVDD / 2 at every corner} 660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -100 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l35 lab=AVDD}
C {lab_pin.sym} 1080 -100 0 0 {name=l36 lab=E1}
C {lab_pin.sym} 1120 -70 0 1 {name=l37 lab=NOR}
C {lab_pin.sym} 1120 -100 0 1 {name=l38 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 0 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l39 lab=NOR}
C {lab_pin.sym} 1080 0 0 0 {name=l40 lab=E2}
C {lab_pin.sym} 1120 30 0 1 {name=l41 lab=SG}
C {lab_pin.sym} 1120 0 0 1 {name=l42 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 200 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l43 lab=SG}
C {lab_pin.sym} 1080 200 0 0 {name=l44 lab=E1}
C {lab_pin.sym} 1120 230 0 1 {name=l45 lab=AVSS}
C {lab_pin.sym} 1120 200 0 1 {name=l46 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 200 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l47 lab=SG}
C {lab_pin.sym} 1280 200 0 0 {name=l48 lab=E2}
C {lab_pin.sym} 1320 230 0 1 {name=l49 lab=AVSS}
C {lab_pin.sym} 1320 200 0 1 {name=l50 lab=AVSS}
T {nor: series PMOS at twice the driver's width for a 1 ns edge into the gate} 1060 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l51 lab=AVDD}
C {lab_pin.sym} 1480 0 0 0 {name=l52 lab=SG}
C {lab_pin.sym} 1520 30 0 1 {name=l53 lab=SR}
C {lab_pin.sym} 1520 0 0 1 {name=l54 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 200 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l55 lab=SR}
C {lab_pin.sym} 1480 200 0 0 {name=l56 lab=SG}
C {lab_pin.sym} 1520 230 0 1 {name=l57 lab=AVSS}
C {lab_pin.sym} 1520 200 0 1 {name=l58 lab=AVSS}
T {sized as cadrung_driver: about 1 ns edges into 80 fF} 1460 260 0 0 0.2 0.2 {}
C {capa.sym} 1700 100 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 1700 70 0 0 {name=l59 lab=SG}
C {lab_pin.sym} 1700 130 0 0 {name=l60 lab=AVSS}
C {capa.sym} 1800 100 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 1800 70 0 0 {name=l61 lab=SR}
C {lab_pin.sym} 1800 130 0 0 {name=l62 lab=AVSS}
T {wire load estimates} 1700 160 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {opin.sym} -400 20 0 0 {name=p2 lab=SR}
C {opin.sym} -400 40 0 0 {name=p3 lab=SG}
C {iopin.sym} -400 60 0 0 {name=p4 lab=AVDD}
C {iopin.sym} -400 80 0 0 {name=p5 lab=AVSS}
