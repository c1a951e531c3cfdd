v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 80 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IN dir=in}
T {IN} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=OUT dir=out}
T {OUT} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=AVSS dir=inout}
T {AVSS} -55 54 0 0 0.2 0.2 {}
T {@symname} -55 85 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
