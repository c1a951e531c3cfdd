v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {112 um2 each for offset, Vov near 0.2 V for the slew at ss} 0 -260 0 0 0.2 0.2 {}
T {same unit as M32 to M39, so stage1 idles at their gate} 0 50 0 0 0.2 0.2 {}
T {M5 to M9: five PBIAS units, 10 uA tail} 0 -560 0 0 0.2 0.2 {}
T {enable switch, 15 mV at 10 uA} 800 -560 0 0 0.2 0.2 {}
T {M11 to M30: twenty PBIAS units for 40 uA, under the clamp's 60 uA at ff} 0 -1060 0 0 0.2 0.2 {}
T {enable switch, small to limit the charge put on OUT at enable} 1700 -1060 0 0 0.2 0.2 {}
T {M32 to M39: eight units of M3 for 40 uA, W/L 20 keeps Vdsat under 0.15 V at ff} 500 250 0 0 0.2 0.2 {}
T {about 9 kOhm, puts the zero on the output pole} 600 -150 0 0 0.2 0.2 {}
T {about 2 pF for 2 MHz, MIM stays linear over the whole output swing where a MOS cap would not} 800 -150 0 0 0.2 0.2 {}
T {M40, M41: minimum inverter for ENB} -800 -260 0 0 0.2 0.2 {}
T {M42 to M44: small parks, tail, stage1 and mirror to AVSS when off} -800 250 0 0 0.2 0.2 {}
T {M45: small park, tail_supply to AVDD when off} -500 -260 0 0 0.2 0.2 {}
T {M46 parks pullup at AVSS, where the clamp holds OUT, so the enable puts no charge on OUT} -340 -120 0 0 0.2 0.2 {}
T {M47: small, like the parks. It grounds the mirror while OUT is clamped, so stage1 rests at its top and the output NMOS sinks the pull-up beside the clamp. VOUT then rises from below at release.} -340 380 0 0 0.2 0.2 {}
T {wire load estimates} 1200 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 L=7 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=M2 L=7 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M3 L=2 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M4 L=2 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -500 0 0 {name=M5 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -500 0 0 {name=M6 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -500 0 0 {name=M7 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -500 0 0 {name=M8 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -500 0 0 {name=M9 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -500 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -800 0 0 {name=M11 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -800 0 0 {name=M12 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -800 0 0 {name=M13 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -800 0 0 {name=M14 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -800 0 0 {name=M15 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -800 0 0 {name=M16 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -800 0 0 {name=M17 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -800 0 0 {name=M18 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -800 0 0 {name=M19 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -800 0 0 {name=M20 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1000 0 0 {name=M21 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -1000 0 0 {name=M22 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -1000 0 0 {name=M23 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -1000 0 0 {name=M24 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -1000 0 0 {name=M25 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -1000 0 0 {name=M26 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -1000 0 0 {name=M27 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -1000 0 0 {name=M28 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -1000 0 0 {name=M29 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -1000 0 0 {name=M30 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -1000 0 0 {name=M31 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 300 0 0 {name=M32 L=2 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 300 0 0 {name=M33 L=2 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 300 0 0 {name=M34 L=2 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 300 0 0 {name=M35 L=2 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 300 0 0 {name=M36 L=2 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 300 0 0 {name=M37 L=2 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 300 0 0 {name=M38 L=2 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 300 0 0 {name=M39 L=2 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 600 -100 0 0 {name=R1 W=1.41 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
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
C {capa.sym} 1200 0 0 0 {name=C2 value=10f m=1}
C {capa.sym} 1300 0 0 0 {name=C3 value=5f m=1}
C {capa.sym} 1400 0 0 0 {name=C4 value=10f m=1}
C {capa.sym} 1500 0 0 0 {name=C5 value=5f m=1}
C {capa.sym} 1600 0 0 0 {name=C6 value=10f m=1}
C {capa.sym} 1700 0 0 0 {name=C7 value=5f m=1}
C {capa.sym} 1800 0 0 0 {name=C8 value=5f m=1}
C {capa.sym} 1900 0 0 0 {name=C9 value=40f m=1}
C {capa.sym} 2000 0 0 0 {name=C10 value=20f m=1}
C {capa.sym} 2100 0 0 0 {name=C11 value=5f m=1}
C {capa.sym} 2200 0 0 0 {name=C12 value=5f m=1}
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
C {lab_pin.sym} 180 -470 0 0 {name=l21 lab=tail_supply}
C {lab_pin.sym} 180 -530 0 0 {name=l22 lab=AVDD}
C {lab_pin.sym} 140 -500 0 0 {name=l23 lab=PBIAS}
C {lab_pin.sym} 180 -500 0 0 {name=l24 lab=AVDD}
C {lab_pin.sym} 340 -470 0 0 {name=l25 lab=tail_supply}
C {lab_pin.sym} 340 -530 0 0 {name=l26 lab=AVDD}
C {lab_pin.sym} 300 -500 0 0 {name=l27 lab=PBIAS}
C {lab_pin.sym} 340 -500 0 0 {name=l28 lab=AVDD}
C {lab_pin.sym} 500 -470 0 0 {name=l29 lab=tail_supply}
C {lab_pin.sym} 500 -530 0 0 {name=l30 lab=AVDD}
C {lab_pin.sym} 460 -500 0 0 {name=l31 lab=PBIAS}
C {lab_pin.sym} 500 -500 0 0 {name=l32 lab=AVDD}
C {lab_pin.sym} 660 -470 0 0 {name=l33 lab=tail_supply}
C {lab_pin.sym} 660 -530 0 0 {name=l34 lab=AVDD}
C {lab_pin.sym} 620 -500 0 0 {name=l35 lab=PBIAS}
C {lab_pin.sym} 660 -500 0 0 {name=l36 lab=AVDD}
C {lab_pin.sym} 820 -470 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 820 -530 0 0 {name=l38 lab=tail_supply}
C {lab_pin.sym} 780 -500 0 0 {name=l39 lab=ENB}
C {lab_pin.sym} 820 -500 0 0 {name=l40 lab=AVDD}
C {lab_pin.sym} 20 -770 0 0 {name=l41 lab=pullup}
C {lab_pin.sym} 20 -830 0 0 {name=l42 lab=AVDD}
C {lab_pin.sym} -20 -800 0 0 {name=l43 lab=PBIAS}
C {lab_pin.sym} 20 -800 0 0 {name=l44 lab=AVDD}
C {lab_pin.sym} 180 -770 0 0 {name=l45 lab=pullup}
C {lab_pin.sym} 180 -830 0 0 {name=l46 lab=AVDD}
C {lab_pin.sym} 140 -800 0 0 {name=l47 lab=PBIAS}
C {lab_pin.sym} 180 -800 0 0 {name=l48 lab=AVDD}
C {lab_pin.sym} 340 -770 0 0 {name=l49 lab=pullup}
C {lab_pin.sym} 340 -830 0 0 {name=l50 lab=AVDD}
C {lab_pin.sym} 300 -800 0 0 {name=l51 lab=PBIAS}
C {lab_pin.sym} 340 -800 0 0 {name=l52 lab=AVDD}
C {lab_pin.sym} 500 -770 0 0 {name=l53 lab=pullup}
C {lab_pin.sym} 500 -830 0 0 {name=l54 lab=AVDD}
C {lab_pin.sym} 460 -800 0 0 {name=l55 lab=PBIAS}
C {lab_pin.sym} 500 -800 0 0 {name=l56 lab=AVDD}
C {lab_pin.sym} 660 -770 0 0 {name=l57 lab=pullup}
C {lab_pin.sym} 660 -830 0 0 {name=l58 lab=AVDD}
C {lab_pin.sym} 620 -800 0 0 {name=l59 lab=PBIAS}
C {lab_pin.sym} 660 -800 0 0 {name=l60 lab=AVDD}
C {lab_pin.sym} 820 -770 0 0 {name=l61 lab=pullup}
C {lab_pin.sym} 820 -830 0 0 {name=l62 lab=AVDD}
C {lab_pin.sym} 780 -800 0 0 {name=l63 lab=PBIAS}
C {lab_pin.sym} 820 -800 0 0 {name=l64 lab=AVDD}
C {lab_pin.sym} 980 -770 0 0 {name=l65 lab=pullup}
C {lab_pin.sym} 980 -830 0 0 {name=l66 lab=AVDD}
C {lab_pin.sym} 940 -800 0 0 {name=l67 lab=PBIAS}
C {lab_pin.sym} 980 -800 0 0 {name=l68 lab=AVDD}
C {lab_pin.sym} 1140 -770 0 0 {name=l69 lab=pullup}
C {lab_pin.sym} 1140 -830 0 0 {name=l70 lab=AVDD}
C {lab_pin.sym} 1100 -800 0 0 {name=l71 lab=PBIAS}
C {lab_pin.sym} 1140 -800 0 0 {name=l72 lab=AVDD}
C {lab_pin.sym} 1300 -770 0 0 {name=l73 lab=pullup}
C {lab_pin.sym} 1300 -830 0 0 {name=l74 lab=AVDD}
C {lab_pin.sym} 1260 -800 0 0 {name=l75 lab=PBIAS}
C {lab_pin.sym} 1300 -800 0 0 {name=l76 lab=AVDD}
C {lab_pin.sym} 1460 -770 0 0 {name=l77 lab=pullup}
C {lab_pin.sym} 1460 -830 0 0 {name=l78 lab=AVDD}
C {lab_pin.sym} 1420 -800 0 0 {name=l79 lab=PBIAS}
C {lab_pin.sym} 1460 -800 0 0 {name=l80 lab=AVDD}
C {lab_pin.sym} 20 -970 0 0 {name=l81 lab=pullup}
C {lab_pin.sym} 20 -1030 0 0 {name=l82 lab=AVDD}
C {lab_pin.sym} -20 -1000 0 0 {name=l83 lab=PBIAS}
C {lab_pin.sym} 20 -1000 0 0 {name=l84 lab=AVDD}
C {lab_pin.sym} 180 -970 0 0 {name=l85 lab=pullup}
C {lab_pin.sym} 180 -1030 0 0 {name=l86 lab=AVDD}
C {lab_pin.sym} 140 -1000 0 0 {name=l87 lab=PBIAS}
C {lab_pin.sym} 180 -1000 0 0 {name=l88 lab=AVDD}
C {lab_pin.sym} 340 -970 0 0 {name=l89 lab=pullup}
C {lab_pin.sym} 340 -1030 0 0 {name=l90 lab=AVDD}
C {lab_pin.sym} 300 -1000 0 0 {name=l91 lab=PBIAS}
C {lab_pin.sym} 340 -1000 0 0 {name=l92 lab=AVDD}
C {lab_pin.sym} 500 -970 0 0 {name=l93 lab=pullup}
C {lab_pin.sym} 500 -1030 0 0 {name=l94 lab=AVDD}
C {lab_pin.sym} 460 -1000 0 0 {name=l95 lab=PBIAS}
C {lab_pin.sym} 500 -1000 0 0 {name=l96 lab=AVDD}
C {lab_pin.sym} 660 -970 0 0 {name=l97 lab=pullup}
C {lab_pin.sym} 660 -1030 0 0 {name=l98 lab=AVDD}
C {lab_pin.sym} 620 -1000 0 0 {name=l99 lab=PBIAS}
C {lab_pin.sym} 660 -1000 0 0 {name=l100 lab=AVDD}
C {lab_pin.sym} 820 -970 0 0 {name=l101 lab=pullup}
C {lab_pin.sym} 820 -1030 0 0 {name=l102 lab=AVDD}
C {lab_pin.sym} 780 -1000 0 0 {name=l103 lab=PBIAS}
C {lab_pin.sym} 820 -1000 0 0 {name=l104 lab=AVDD}
C {lab_pin.sym} 980 -970 0 0 {name=l105 lab=pullup}
C {lab_pin.sym} 980 -1030 0 0 {name=l106 lab=AVDD}
C {lab_pin.sym} 940 -1000 0 0 {name=l107 lab=PBIAS}
C {lab_pin.sym} 980 -1000 0 0 {name=l108 lab=AVDD}
C {lab_pin.sym} 1140 -970 0 0 {name=l109 lab=pullup}
C {lab_pin.sym} 1140 -1030 0 0 {name=l110 lab=AVDD}
C {lab_pin.sym} 1100 -1000 0 0 {name=l111 lab=PBIAS}
C {lab_pin.sym} 1140 -1000 0 0 {name=l112 lab=AVDD}
C {lab_pin.sym} 1300 -970 0 0 {name=l113 lab=pullup}
C {lab_pin.sym} 1300 -1030 0 0 {name=l114 lab=AVDD}
C {lab_pin.sym} 1260 -1000 0 0 {name=l115 lab=PBIAS}
C {lab_pin.sym} 1300 -1000 0 0 {name=l116 lab=AVDD}
C {lab_pin.sym} 1460 -970 0 0 {name=l117 lab=pullup}
C {lab_pin.sym} 1460 -1030 0 0 {name=l118 lab=AVDD}
C {lab_pin.sym} 1420 -1000 0 0 {name=l119 lab=PBIAS}
C {lab_pin.sym} 1460 -1000 0 0 {name=l120 lab=AVDD}
C {lab_pin.sym} 1720 -970 0 0 {name=l121 lab=OUT}
C {lab_pin.sym} 1720 -1030 0 0 {name=l122 lab=pullup}
C {lab_pin.sym} 1680 -1000 0 0 {name=l123 lab=ENB}
C {lab_pin.sym} 1720 -1000 0 0 {name=l124 lab=AVDD}
C {lab_pin.sym} 520 270 0 0 {name=l125 lab=OUT}
C {lab_pin.sym} 520 330 0 0 {name=l126 lab=AVSS}
C {lab_pin.sym} 480 300 0 0 {name=l127 lab=stage1}
C {lab_pin.sym} 520 300 0 0 {name=l128 lab=AVSS}
C {lab_pin.sym} 680 270 0 0 {name=l129 lab=OUT}
C {lab_pin.sym} 680 330 0 0 {name=l130 lab=AVSS}
C {lab_pin.sym} 640 300 0 0 {name=l131 lab=stage1}
C {lab_pin.sym} 680 300 0 0 {name=l132 lab=AVSS}
C {lab_pin.sym} 840 270 0 0 {name=l133 lab=OUT}
C {lab_pin.sym} 840 330 0 0 {name=l134 lab=AVSS}
C {lab_pin.sym} 800 300 0 0 {name=l135 lab=stage1}
C {lab_pin.sym} 840 300 0 0 {name=l136 lab=AVSS}
C {lab_pin.sym} 1000 270 0 0 {name=l137 lab=OUT}
C {lab_pin.sym} 1000 330 0 0 {name=l138 lab=AVSS}
C {lab_pin.sym} 960 300 0 0 {name=l139 lab=stage1}
C {lab_pin.sym} 1000 300 0 0 {name=l140 lab=AVSS}
C {lab_pin.sym} 1160 270 0 0 {name=l141 lab=OUT}
C {lab_pin.sym} 1160 330 0 0 {name=l142 lab=AVSS}
C {lab_pin.sym} 1120 300 0 0 {name=l143 lab=stage1}
C {lab_pin.sym} 1160 300 0 0 {name=l144 lab=AVSS}
C {lab_pin.sym} 1320 270 0 0 {name=l145 lab=OUT}
C {lab_pin.sym} 1320 330 0 0 {name=l146 lab=AVSS}
C {lab_pin.sym} 1280 300 0 0 {name=l147 lab=stage1}
C {lab_pin.sym} 1320 300 0 0 {name=l148 lab=AVSS}
C {lab_pin.sym} 1480 270 0 0 {name=l149 lab=OUT}
C {lab_pin.sym} 1480 330 0 0 {name=l150 lab=AVSS}
C {lab_pin.sym} 1440 300 0 0 {name=l151 lab=stage1}
C {lab_pin.sym} 1480 300 0 0 {name=l152 lab=AVSS}
C {lab_pin.sym} 1640 270 0 0 {name=l153 lab=OUT}
C {lab_pin.sym} 1640 330 0 0 {name=l154 lab=AVSS}
C {lab_pin.sym} 1600 300 0 0 {name=l155 lab=stage1}
C {lab_pin.sym} 1640 300 0 0 {name=l156 lab=AVSS}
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
C {lab_pin.sym} 1200 -30 0 0 {name=l190 lab=stage1}
C {lab_pin.sym} 1200 30 0 0 {name=l191 lab=AVSS}
C {lab_pin.sym} 1300 -30 0 0 {name=l192 lab=mirror}
C {lab_pin.sym} 1300 30 0 0 {name=l193 lab=AVSS}
C {lab_pin.sym} 1400 -30 0 0 {name=l194 lab=tail}
C {lab_pin.sym} 1400 30 0 0 {name=l195 lab=AVSS}
C {lab_pin.sym} 1500 -30 0 0 {name=l196 lab=tail_supply}
C {lab_pin.sym} 1500 30 0 0 {name=l197 lab=AVSS}
C {lab_pin.sym} 1600 -30 0 0 {name=l198 lab=pullup}
C {lab_pin.sym} 1600 30 0 0 {name=l199 lab=AVSS}
C {lab_pin.sym} 1700 -30 0 0 {name=l200 lab=comp}
C {lab_pin.sym} 1700 30 0 0 {name=l201 lab=AVSS}
C {lab_pin.sym} 1800 -30 0 0 {name=l202 lab=ENB}
C {lab_pin.sym} 1800 30 0 0 {name=l203 lab=AVSS}
C {lab_pin.sym} 1900 -30 0 0 {name=l204 lab=OUT}
C {lab_pin.sym} 1900 30 0 0 {name=l205 lab=AVSS}
C {lab_pin.sym} 2000 -30 0 0 {name=l206 lab=PBIAS}
C {lab_pin.sym} 2000 30 0 0 {name=l207 lab=AVSS}
C {lab_pin.sym} 2100 -30 0 0 {name=l208 lab=INP}
C {lab_pin.sym} 2100 30 0 0 {name=l209 lab=AVSS}
C {lab_pin.sym} 2200 -30 0 0 {name=l210 lab=INN}
C {lab_pin.sym} 2200 30 0 0 {name=l211 lab=AVSS}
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
