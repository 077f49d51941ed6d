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
L 4 -100 160 100 160 {}
L 4 -100 -20 -100 160 {}
L 4 100 -20 100 160 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=B5 dir=in}
L 7 -120 0 -100 0 {}
T {B5} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=B4 dir=in}
L 7 -120 20 -100 20 {}
T {B4} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=B3 dir=in}
L 7 -120 40 -100 40 {}
T {B3} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=B2 dir=in}
L 7 -120 60 -100 60 {}
T {B2} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=B1 dir=in}
L 7 -120 80 -100 80 {}
T {B1} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=B0 dir=in}
L 7 -120 100 -100 100 {}
T {B0} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VREF dir=inout}
L 7 -120 120 -100 120 {}
T {VREF} -95 114 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=TUNE_I dir=out}
L 7 100 0 120 0 {}
T {TUNE_I} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=TUNE_Q dir=out}
L 7 100 20 120 20 {}
T {TUNE_Q} 95 14 0 1 0.2 0.2 {}
B 5 -22.5 177.5 -17.5 182.5 {name=AVSS dir=inout}
L 7 -20 160 -20 180 {}
T {AVSS} -16 144 0 0 0.2 0.2 {}
B 5 17.5 177.5 22.5 182.5 {name=DVDD dir=inout}
L 7 20 160 20 180 {}
T {DVDD} 24 144 0 0 0.2 0.2 {}
B 5 57.5 177.5 62.5 182.5 {name=DVSS dir=inout}
L 7 60 160 60 180 {}
T {DVSS} 64 144 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 40 -40 0 0 0.2 0.2 {}
