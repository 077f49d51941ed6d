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
B 5 -102.5 -2.5 -97.5 2.5 {name=IN_P dir=in}
L 7 -100 0 -80 0 {}
T {IN_P} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IN_N dir=in}
L 7 -100 20 -80 20 {}
T {IN_N} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VB_PPF dir=inout}
L 7 -100 40 -80 40 {}
T {VB_PPF} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=TUNE_I dir=in}
L 7 -100 60 -80 60 {}
T {TUNE_I} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TUNE_Q dir=in}
L 7 -100 80 -80 80 {}
T {TUNE_Q} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OI_P dir=out}
L 7 80 0 100 0 {}
T {OI_P} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OI_N dir=out}
L 7 80 20 100 20 {}
T {OI_N} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=OQ_P dir=out}
L 7 80 40 100 40 {}
T {OQ_P} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=OQ_N dir=out}
L 7 80 60 100 60 {}
T {OQ_N} 75 54 0 1 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=AVSS dir=inout}
L 7 0 100 0 120 {}
T {AVSS} 4 84 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 40 -40 0 0 0.2 0.2 {}
