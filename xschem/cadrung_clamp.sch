v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W=30: 3.3 mV at ss with the buffer's 50 uA pull-up while OUT is clamped, under the 3.9 mV floor at code 0, so the wake-up at code 0 never rises above its final level} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=30 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p1 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=CLAMP}
C {lab_pin.sym} 20 30 0 0 {name=p3 lab=AVSS}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=AVSS}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=OUT}
C {ipin.sym} -300 -80 0 0 {name=p6 lab=CLAMP}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=AVSS}
