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
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SW_P dir=in}
L 7 -100 0 -80 0 {}
T {SW_P} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SW_N dir=in}
L 7 -100 20 -80 20 {}
T {SW_N} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=GM_P dir=in}
L 7 -100 40 -80 40 {}
T {GM_P} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=GM_N dir=in}
L 7 -100 60 -80 60 {}
T {GM_N} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT_P dir=out}
L 7 80 0 100 0 {}
T {OUT_P} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OUT_N dir=out}
L 7 80 20 100 20 {}
T {OUT_N} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VBN_DET dir=in}
L 7 -100 80 -80 80 {}
T {VBN_DET} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VREF dir=in}
L 7 -100 100 -80 100 {}
T {VREF} -75 94 0 0 0.2 0.2 {}
B 5 -42.5 157.5 -37.5 162.5 {name=AVDD dir=inout}
L 7 -40 140 -40 160 {}
T {AVDD} -36 124 0 0 0.2 0.2 {}
B 5 37.5 157.5 42.5 162.5 {name=AVSS dir=inout}
L 7 40 140 40 160 {}
T {AVSS} 44 124 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 40 -40 0 0 0.2 0.2 {}
