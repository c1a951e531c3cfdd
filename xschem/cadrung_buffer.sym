v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=CLAMP dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=PBIAS dir=in}
B 5 97.5 37.5 102.5 42.5 {name=NBIAS dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=AVDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=AVSS dir=inout}
L 4 -100 -40 -80 -40 {}
T {INP} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {INN} -75 -26 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {EN} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {CLAMP} -75 54 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {PBIAS} 75 -46 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {NBIAS} 75 34 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {AVDD} -14 -76 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {AVSS} -14 62 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.2 0.2 {}
T {@name} 10 -120 0 0 0.2 0.2 {}
