v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch W=30: spread below 0.25 % of R at Vgs 1.8 V} 60 -60 0 0 0.2 0.2 {}
T {unit: 100 kOhm sets 12 uA from 1.2 V} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -60 0 0 {name=M1 L=0.5 W=30 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 20 60 0 0 {name=R1 W=1.41 L=432 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -90 0 0 {name=p1 lab=S}
C {lab_pin.sym} -20 -60 0 0 {name=p2 lab=G}
C {lab_pin.sym} 20 -30 0 0 {name=p3 lab=MID}
C {lab_pin.sym} 20 -60 0 0 {name=p4 lab=AVSS}
C {lab_pin.sym} 20 30 0 0 {name=p5 lab=MID}
C {lab_pin.sym} 20 90 0 0 {name=p6 lab=R}
C {lab_pin.sym} 0 60 0 0 {name=p7 lab=AVSS}
C {iopin.sym} -300 -100 0 0 {name=p10 lab=S}
C {iopin.sym} -300 -80 0 0 {name=p11 lab=R}
C {ipin.sym} -300 -60 0 0 {name=p12 lab=G}
C {iopin.sym} -300 -40 0 0 {name=p13 lab=AVSS}
