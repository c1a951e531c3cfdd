v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {same unit as M2 for a 1:1 copy} 40 -250 0 0 0.2 0.2 {}
T {PBIAS reference diode, buffer unit} 340 -250 0 0 0.2 0.2 {}
T {same unit as M2, feeds M4} 640 -250 0 0 0.2 0.2 {}
T {NBIAS reference diode, buffer unit} 640 40 0 0 0.2 0.2 {}
T {10/2 in moderate inversion narrows the corner spread} 40 40 0 0 0.2 0.2 {}
T {M6 to M13: eight units of M5, ratio 8 puts 83 mV on R1} 0 250 0 0 0.2 0.2 {}
T {43 kOhm sets 2 uA at tt} 40 390 0 0 0.2 0.2 {}
T {M14, M15: small, ENB drives two gates} -760 -110 0 0 0.2 0.2 {}
T {small clamp, PBIAS to AVDD when off} -460 -250 0 0 0.2 0.2 {}
T {small clamp, NBIAS to AVSS when off} -460 40 0 0 0.2 0.2 {}
T {small clamp, pair_gate to AVSS when off} -460 240 0 0 0.2 0.2 {}
T {small, precharges kick while EN is low} -760 150 0 0 0.2 0.2 {}
T {134 fF, lifts kick with AVDD at power-up} -980 260 0 0 0.2 0.2 {}
T {W/L 0.05 limits the start-up overshoot} -760 440 0 0 0.2 0.2 {}
T {small, opens the kick path while EN is low} -760 640 0 0 0.2 0.2 {}
T {unit of M4, discharges kick once NBIAS is up} -310 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=M2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=M3 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M4 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M5 L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M6 L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 200 0 0 {name=M7 L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 200 0 0 {name=M8 L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 200 0 0 {name=M9 L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 200 0 0 {name=M10 L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=M11 L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 200 0 0 {name=M12 L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 200 0 0 {name=M13 L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1 W=1.41 L=186 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 -200 0 0 {name=M14 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 0 0 0 {name=M15 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 -200 0 0 {name=M16 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 0 0 0 {name=M17 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 200 0 0 {name=M22 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 200 0 0 {name=M18 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 200 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 400 0 0 {name=M19 L=10 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 600 0 0 {name=M20 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -350 400 0 0 {name=M21 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=pair_gate}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=AVDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=AVDD}
C {lab_pin.sym} 320 -170 0 0 {name=l5 lab=PBIAS}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=PBIAS}
C {lab_pin.sym} 320 -230 0 0 {name=l7 lab=AVDD}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=AVDD}
C {lab_pin.sym} 620 -170 0 0 {name=l9 lab=NBIAS}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 620 -230 0 0 {name=l11 lab=AVDD}
C {lab_pin.sym} 620 -200 0 0 {name=l12 lab=AVDD}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=NBIAS}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=AVSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=AVSS}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=pair_gate}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=pair_gate}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=AVSS}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=AVSS}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=PBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=pair_gate}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=pair_source}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=AVSS}
C {lab_pin.sym} 180 170 0 0 {name=l25 lab=PBIAS}
C {lab_pin.sym} 140 200 0 0 {name=l26 lab=pair_gate}
C {lab_pin.sym} 180 230 0 0 {name=l27 lab=pair_source}
C {lab_pin.sym} 180 200 0 0 {name=l28 lab=AVSS}
C {lab_pin.sym} 340 170 0 0 {name=l29 lab=PBIAS}
C {lab_pin.sym} 300 200 0 0 {name=l30 lab=pair_gate}
C {lab_pin.sym} 340 230 0 0 {name=l31 lab=pair_source}
C {lab_pin.sym} 340 200 0 0 {name=l32 lab=AVSS}
C {lab_pin.sym} 500 170 0 0 {name=l33 lab=PBIAS}
C {lab_pin.sym} 460 200 0 0 {name=l34 lab=pair_gate}
C {lab_pin.sym} 500 230 0 0 {name=l35 lab=pair_source}
C {lab_pin.sym} 500 200 0 0 {name=l36 lab=AVSS}
C {lab_pin.sym} 660 170 0 0 {name=l37 lab=PBIAS}
C {lab_pin.sym} 620 200 0 0 {name=l38 lab=pair_gate}
C {lab_pin.sym} 660 230 0 0 {name=l39 lab=pair_source}
C {lab_pin.sym} 660 200 0 0 {name=l40 lab=AVSS}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=PBIAS}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=pair_gate}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=pair_source}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=AVSS}
C {lab_pin.sym} 980 170 0 0 {name=l45 lab=PBIAS}
C {lab_pin.sym} 940 200 0 0 {name=l46 lab=pair_gate}
C {lab_pin.sym} 980 230 0 0 {name=l47 lab=pair_source}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=AVSS}
C {lab_pin.sym} 1140 170 0 0 {name=l49 lab=PBIAS}
C {lab_pin.sym} 1100 200 0 0 {name=l50 lab=pair_gate}
C {lab_pin.sym} 1140 230 0 0 {name=l51 lab=pair_source}
C {lab_pin.sym} 1140 200 0 0 {name=l52 lab=AVSS}
C {lab_pin.sym} 0 370 0 0 {name=l53 lab=pair_source}
C {lab_pin.sym} 0 430 0 0 {name=l54 lab=AVSS}
C {lab_pin.sym} -20 400 0 0 {name=l55 lab=AVSS}
C {lab_pin.sym} -780 -170 0 0 {name=l56 lab=ENB}
C {lab_pin.sym} -820 -200 0 0 {name=l57 lab=EN}
C {lab_pin.sym} -780 -230 0 0 {name=l58 lab=AVDD}
C {lab_pin.sym} -780 -200 0 0 {name=l59 lab=AVDD}
C {lab_pin.sym} -780 -30 0 0 {name=l60 lab=ENB}
C {lab_pin.sym} -820 0 0 0 {name=l61 lab=EN}
C {lab_pin.sym} -780 30 0 0 {name=l62 lab=AVSS}
C {lab_pin.sym} -780 0 0 0 {name=l63 lab=AVSS}
C {lab_pin.sym} -480 -170 0 0 {name=l64 lab=PBIAS}
C {lab_pin.sym} -520 -200 0 0 {name=l65 lab=EN}
C {lab_pin.sym} -480 -230 0 0 {name=l66 lab=AVDD}
C {lab_pin.sym} -480 -200 0 0 {name=l67 lab=AVDD}
C {lab_pin.sym} -480 -30 0 0 {name=l68 lab=NBIAS}
C {lab_pin.sym} -520 0 0 0 {name=l69 lab=ENB}
C {lab_pin.sym} -480 30 0 0 {name=l70 lab=AVSS}
C {lab_pin.sym} -480 0 0 0 {name=l71 lab=AVSS}
C {lab_pin.sym} -480 170 0 0 {name=l72 lab=pair_gate}
C {lab_pin.sym} -520 200 0 0 {name=l73 lab=ENB}
C {lab_pin.sym} -480 230 0 0 {name=l74 lab=AVSS}
C {lab_pin.sym} -480 200 0 0 {name=l75 lab=AVSS}
C {lab_pin.sym} -780 230 0 0 {name=l76 lab=kick}
C {lab_pin.sym} -820 200 0 0 {name=l77 lab=EN}
C {lab_pin.sym} -780 170 0 0 {name=l78 lab=AVDD}
C {lab_pin.sym} -780 200 0 0 {name=l79 lab=AVDD}
C {lab_pin.sym} -1000 170 0 0 {name=l80 lab=kick}
C {lab_pin.sym} -1000 230 0 0 {name=l81 lab=AVDD}
C {lab_pin.sym} -780 370 0 0 {name=l82 lab=PBIAS}
C {lab_pin.sym} -820 400 0 0 {name=l83 lab=kick}
C {lab_pin.sym} -780 430 0 0 {name=l84 lab=kick_tail}
C {lab_pin.sym} -780 400 0 0 {name=l85 lab=AVSS}
C {lab_pin.sym} -780 570 0 0 {name=l86 lab=kick_tail}
C {lab_pin.sym} -820 600 0 0 {name=l87 lab=EN}
C {lab_pin.sym} -780 630 0 0 {name=l88 lab=AVSS}
C {lab_pin.sym} -780 600 0 0 {name=l89 lab=AVSS}
C {lab_pin.sym} -330 370 0 0 {name=l90 lab=kick}
C {lab_pin.sym} -370 400 0 0 {name=l91 lab=NBIAS}
C {lab_pin.sym} -330 430 0 0 {name=l92 lab=AVSS}
C {lab_pin.sym} -330 400 0 0 {name=l93 lab=AVSS}
C {ipin.sym} -1200 -400 0 0 {name=p1 lab=EN}
C {opin.sym} -1200 -380 0 0 {name=p2 lab=PBIAS}
C {opin.sym} -1200 -360 0 0 {name=p3 lab=NBIAS}
C {iopin.sym} -1200 -340 0 0 {name=p4 lab=AVDD}
C {iopin.sym} -1200 -320 0 0 {name=p5 lab=AVSS}
