v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {68 kOhm as four 68 um strips in series, as drawn, each end adding about 1.2 kOhm: 200 ns with the ladder's 25 kOhm and the drawn wiring} 40 -140 0 0 0.2 0.2 {}
T {2 pF as four 16 um squares: the kit's MIM generator draws none over 30 um} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -60 0 0 {name=R1 W=1.41 L=68 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -60 0 0 {name=R2 W=1.41 L=68 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 -60 0 0 {name=R3 W=1.41 L=68 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -60 0 0 {name=R4 W=1.41 L=68 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 -90 0 0 {name=p1 lab=IN}
C {lab_pin.sym} 0 -30 0 0 {name=p2 lab=n1}
C {lab_pin.sym} -20 -60 0 0 {name=p3 lab=AVSS}
C {lab_pin.sym} 0 30 0 0 {name=p4 lab=OUT}
C {lab_pin.sym} 0 90 0 0 {name=p5 lab=AVSS}
C {ipin.sym} -300 -100 0 0 {name=p8 lab=IN}
C {opin.sym} -300 -80 0 0 {name=p9 lab=OUT}
C {iopin.sym} -300 -60 0 0 {name=p10 lab=AVSS}
C {lab_pin.sym} 200 -90 0 0 {name=p23 lab=n1}
C {lab_pin.sym} 200 -30 0 0 {name=p24 lab=n2}
C {lab_pin.sym} 180 -60 0 0 {name=p25 lab=AVSS}
C {lab_pin.sym} 400 -90 0 0 {name=p26 lab=n2}
C {lab_pin.sym} 400 -30 0 0 {name=p27 lab=n3}
C {lab_pin.sym} 380 -60 0 0 {name=p28 lab=AVSS}
C {lab_pin.sym} 600 -90 0 0 {name=p29 lab=n3}
C {lab_pin.sym} 600 -30 0 0 {name=p30 lab=OUT}
C {lab_pin.sym} 580 -60 0 0 {name=p31 lab=AVSS}
