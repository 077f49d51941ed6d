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
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
L 7 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
L 7 -100 20 -80 20 {}
T {INN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CLK dir=in}
L 7 -100 40 -80 40 {}
T {CLK} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=DET_EN dir=in}
L 7 -100 60 -80 60 {}
T {DET_EN} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 7 80 0 100 0 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=AVDD dir=inout}
L 7 -60 100 -60 120 {}
T {AVDD} -56 84 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=AVSS dir=inout}
L 7 -20 100 -20 120 {}
T {AVSS} -16 84 0 0 0.2 0.2 {}
B 5 17.5 117.5 22.5 122.5 {name=DVDD dir=inout}
L 7 20 100 20 120 {}
T {DVDD} 24 84 0 0 0.2 0.2 {}
B 5 57.5 117.5 62.5 122.5 {name=DVSS dir=inout}
L 7 60 100 60 120 {}
T {DVSS} 64 84 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 40 -40 0 0 0.2 0.2 {}
