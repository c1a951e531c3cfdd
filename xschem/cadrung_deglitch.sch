v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {75 kOhm: 200 ns with the ladder's 25 kOhm} 40 -80 0 0 0.2 0.2 {}
T {2 pF} 40 60 0 0 0.2 0.2 {}
T {wire load estimate} -200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -60 0 0 {name=R1 W=1.41 L=324 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {capa.sym} -120 60 0 0 {name=C2 value=10f m=1}
C {lab_pin.sym} 0 -90 0 0 {name=p1 lab=IN}
C {lab_pin.sym} 0 -30 0 0 {name=p2 lab=OUT}
C {lab_pin.sym} -20 -60 0 0 {name=p3 lab=AVSS}
C {lab_pin.sym} 0 30 0 0 {name=p4 lab=OUT}
C {lab_pin.sym} 0 90 0 0 {name=p5 lab=AVSS}
C {lab_pin.sym} -120 30 0 0 {name=p6 lab=IN}
C {lab_pin.sym} -120 90 0 0 {name=p7 lab=AVSS}
C {ipin.sym} -300 -100 0 0 {name=p8 lab=IN}
C {opin.sym} -300 -80 0 0 {name=p9 lab=OUT}
C {iopin.sym} -300 -60 0 0 {name=p10 lab=AVSS}
