v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf.sch  RC low-pass after the detector} -40 -760 0 0 0.4 0.4 {}
T {ports} -40 -700 0 0 0.3 0.3 {}
C {ipin.sym} 0 -660 0 0 {name=p1 lab=IN_P}
C {ipin.sym} 0 -640 0 0 {name=p2 lab=IN_N}
C {opin.sym} 0 -620 0 0 {name=p3 lab=OUT_P}
C {opin.sym} 0 -600 0 0 {name=p4 lab=OUT_N}
C {iopin.sym} 0 -580 0 0 {name=p5 lab=AVSS}
T {Four sections: with 1.7 kohm behind the Gilbert loads, three cannot hold 2 f_LO ripple under 1 mV and still settle in 8 ns} -40 -520 0 0 0.2 0.2 {}
T {Section values come from a ripple-against-settling search on the RC ladder with the comparator input in reset (20 fF)} -40 -500 0 0 0.2 0.2 {}
T {first pole on the Gilbert loads} 200 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C1 model=cap_cmim w=9.6e-6 l=9.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l1 lab=IN_P}
C {lab_pin.sym} 200 -70 0 0 {name=l2 lab=IN_N}
T {140 fF across the loads} 230 -60 0 0 0.2 0.2 {}
T {second pole} 200 80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R2P w=0.5e-6 l=2.8e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l3 lab=IN_P}
C {lab_pin.sym} 200 230 0 0 {name=l4 lab=N2_P}
T {1.6 kohm} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 200 0 0 {name=R2N w=0.5e-6 l=2.8e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 170 0 0 {name=l5 lab=IN_N}
C {lab_pin.sym} 440 230 0 0 {name=l6 lab=N2_N}
T {matches} 470 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 200 0 0 {name=C2P model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 170 0 0 {name=l7 lab=N2_P}
C {lab_pin.sym} 680 230 0 0 {name=l8 lab=AVSS}
T {87 fF to ground, so common-mode ripple is filtered too} 710 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 200 0 0 {name=C2N model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l9 lab=N2_N}
C {lab_pin.sym} 920 230 0 0 {name=l10 lab=AVSS}
T {matches} 950 240 0 0 0.2 0.2 {}
T {third pole} 200 380 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=R3P w=0.5e-6 l=4.3e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 0 {name=l11 lab=N2_P}
C {lab_pin.sym} 200 530 0 0 {name=l12 lab=N3_P}
T {2.4 kohm} 230 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 500 0 0 {name=R3N w=0.5e-6 l=4.3e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 470 0 0 {name=l13 lab=N2_N}
C {lab_pin.sym} 440 530 0 0 {name=l14 lab=N3_N}
T {matches} 470 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 500 0 0 {name=C3P model=cap_cmim w=6.9e-6 l=6.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 470 0 0 {name=l15 lab=N3_P}
C {lab_pin.sym} 680 530 0 0 {name=l16 lab=AVSS}
T {72 fF} 710 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 500 0 0 {name=C3N model=cap_cmim w=6.9e-6 l=6.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l17 lab=N3_N}
C {lab_pin.sym} 920 530 0 0 {name=l18 lab=AVSS}
T {matches} 950 540 0 0 0.2 0.2 {}
T {fourth pole} 200 680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=R4P w=0.5e-6 l=15.9e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l19 lab=N3_P}
C {lab_pin.sym} 200 830 0 0 {name=l20 lab=OUT_P}
T {8.4 kohm: the comparator gate is the smallest load} 230 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 800 0 0 {name=R4N w=0.5e-6 l=15.9e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 770 0 0 {name=l21 lab=N3_N}
C {lab_pin.sym} 440 830 0 0 {name=l22 lab=OUT_N}
T {matches} 470 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 800 0 0 {name=C4P model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 770 0 0 {name=l23 lab=OUT_P}
C {lab_pin.sym} 680 830 0 0 {name=l24 lab=AVSS}
T {40 fF, twice the comparator gate in reset} 710 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 800 0 0 {name=C4N model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l25 lab=OUT_N}
C {lab_pin.sym} 920 830 0 0 {name=l26 lab=AVSS}
T {matches} 950 840 0 0 0.2 0.2 {}
