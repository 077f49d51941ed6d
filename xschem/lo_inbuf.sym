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
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=LO_P dir=in}
L 7 -100 0 -80 0 {}
T {LO_P} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=LO_N dir=in}
L 7 -100 20 -80 20 {}
T {LO_N} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VBN dir=in}
L 7 -100 40 -80 40 {}
T {VBN} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VG dir=in}
L 7 -100 60 -80 60 {}
T {VG} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT_P dir=out}
L 7 80 0 100 0 {}
T {OUT_P} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OUT_N dir=out}
L 7 80 20 100 20 {}
T {OUT_N} 75 14 0 1 0.2 0.2 {}
B 5 -42.5 117.5 -37.5 122.5 {name=AVDD dir=inout}
L 7 -40 100 -40 120 {}
T {AVDD} -36 84 0 0 0.2 0.2 {}
B 5 37.5 117.5 42.5 122.5 {name=AVSS dir=inout}
L 7 40 100 40 120 {}
T {AVSS} 44 84 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 40 -40 0 0 0.2 0.2 {}
