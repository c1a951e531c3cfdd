v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 MOhm: with 4 pF and 1.4 pF of gates, 15 kHz} 40 -80 0 0 0.2 0.2 {}
T {4 pF as four 22.5 um squares: the kit's MIM generator draws none over 30 um} 40 60 0 0 0.2 0.2 {}
T {bypass in power-down: ON follows an AVDD ramp within 0.1 us} 160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -60 0 0 {name=R1 W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=C1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=4 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -200 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 0 -90 0 0 {name=p1 lab=AVDD}
C {lab_pin.sym} 0 -30 0 0 {name=p2 lab=ON}
C {lab_pin.sym} -20 -60 0 0 {name=p3 lab=AVSS}
C {lab_pin.sym} 0 30 0 0 {name=p4 lab=ON}
C {lab_pin.sym} 0 90 0 0 {name=p5 lab=AVSS}
C {lab_pin.sym} 140 -230 0 0 {name=p6 lab=AVDD}
C {lab_pin.sym} 100 -200 0 0 {name=p7 lab=PDB}
C {lab_pin.sym} 140 -170 0 0 {name=p8 lab=ON}
C {lab_pin.sym} 140 -200 0 0 {name=p9 lab=AVDD}
C {opin.sym} -300 -100 0 0 {name=p12 lab=ON}
C {ipin.sym} -300 -80 0 0 {name=p13 lab=PDB}
C {iopin.sym} -300 -60 0 0 {name=p14 lab=AVDD}
C {iopin.sym} -300 -40 0 0 {name=p15 lab=AVSS}
