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
L 4 -100 340 100 340 {}
L 4 -100 -20 -100 340 {}
L 4 100 -20 100 340 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=SELTB7 dir=in}
L 7 -120 0 -100 0 {}
T {SELTB7} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=SELTB6 dir=in}
L 7 -120 20 -100 20 {}
T {SELTB6} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=SELTB5 dir=in}
L 7 -120 40 -100 40 {}
T {SELTB5} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=SELTB4 dir=in}
L 7 -120 60 -100 60 {}
T {SELTB4} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=SELTB3 dir=in}
L 7 -120 80 -100 80 {}
T {SELTB3} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=SELTB2 dir=in}
L 7 -120 100 -100 100 {}
T {SELTB2} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=SELTB1 dir=in}
L 7 -120 120 -100 120 {}
T {SELTB1} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=SELTB0 dir=in}
L 7 -120 140 -100 140 {}
T {SELTB0} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=SELGB7 dir=in}
L 7 -120 160 -100 160 {}
T {SELGB7} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=SELGB6 dir=in}
L 7 -120 180 -100 180 {}
T {SELGB6} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=SELGB5 dir=in}
L 7 -120 200 -100 200 {}
T {SELGB5} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=SELGB4 dir=in}
L 7 -120 220 -100 220 {}
T {SELGB4} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=SELGB3 dir=in}
L 7 -120 240 -100 240 {}
T {SELGB3} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=SELGB2 dir=in}
L 7 -120 260 -100 260 {}
T {SELGB2} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=SELGB1 dir=in}
L 7 -120 280 -100 280 {}
T {SELGB1} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=SELGB0 dir=in}
L 7 -120 300 -100 300 {}
T {SELGB0} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=VREF dir=inout}
L 7 -120 320 -100 320 {}
T {VREF} -95 314 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=TUNE_I dir=out}
L 7 100 0 120 0 {}
T {TUNE_I} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=TUNE_Q dir=out}
L 7 100 20 120 20 {}
T {TUNE_Q} 95 14 0 1 0.2 0.2 {}
B 5 -42.5 357.5 -37.5 362.5 {name=AVSS dir=inout}
L 7 -40 340 -40 360 {}
T {AVSS} -36 324 0 0 0.2 0.2 {}
B 5 -2.5 357.5 2.5 362.5 {name=DVDD dir=inout}
L 7 0 340 0 360 {}
T {DVDD} 4 324 0 0 0.2 0.2 {}
B 5 37.5 357.5 42.5 362.5 {name=DVSS dir=inout}
L 7 40 340 40 360 {}
T {DVSS} 44 324 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 40 -40 0 0 0.2 0.2 {}
