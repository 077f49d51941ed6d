v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN_P dir=in}
L 7 -100 0 -80 0 {}
T {IN_P} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IN_N dir=in}
L 7 -100 20 -80 20 {}
T {IN_N} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT_P dir=out}
L 7 80 0 100 0 {}
T {OUT_P} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OUT_N dir=out}
L 7 80 20 100 20 {}
T {OUT_N} 75 14 0 1 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=AVSS dir=inout}
L 7 0 60 0 80 {}
T {AVSS} 4 44 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 40 -40 0 0 0.2 0.2 {}
