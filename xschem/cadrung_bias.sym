v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=PBIAS dir=out}
B 5 97.5 17.5 102.5 22.5 {name=NBIAS dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=AVDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=AVSS dir=inout}
T {EN} -75 -6 0 0 0.2 0.2 {}
T {PBIAS} 75 -26 0 1 0.2 0.2 {}
T {NBIAS} 75 14 0 1 0.2 0.2 {}
T {AVDD} -14 -56 0 0 0.2 0.2 {}
T {AVSS} -14 42 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.2 0.2 {}
T {@name} 10 -100 0 0 0.2 0.2 {}
