v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IBIAS dir=inout}
L 7 -120 0 -100 0 {}
T {IBIAS} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VREF dir=inout}
L 7 -120 20 -100 20 {}
T {VREF} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=DET_EN dir=in}
L 7 -120 40 -100 40 {}
T {DET_EN} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VBN dir=out}
L 7 100 0 120 0 {}
T {VBN} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VBN_DET dir=out}
L 7 100 20 120 20 {}
T {VBN_DET} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VB_PPF dir=out}
L 7 100 40 120 40 {}
T {VB_PPF} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=VG dir=out}
L 7 100 60 120 60 {}
T {VG} 95 54 0 1 0.2 0.2 {}
B 5 -62.5 137.5 -57.5 142.5 {name=AVDD dir=inout}
L 7 -60 120 -60 140 {}
T {AVDD} -56 104 0 0 0.2 0.2 {}
B 5 -22.5 137.5 -17.5 142.5 {name=AVSS dir=inout}
L 7 -20 120 -20 140 {}
T {AVSS} -16 104 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 40 -40 0 0 0.2 0.2 {}
