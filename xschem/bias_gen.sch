v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen.sch  tail reference, detector gate switch, VREF divider} -40 -1000 0 0 0.4 0.4 {}
T {ports} -40 -940 0 0 0.3 0.3 {}
C {iopin.sym} 0 -900 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} 0 -880 0 0 {name=p2 lab=VREF}
C {ipin.sym} 0 -860 0 0 {name=p3 lab=DET_EN}
C {opin.sym} 0 -840 0 0 {name=p4 lab=VBN}
C {opin.sym} 0 -820 0 0 {name=p5 lab=VBN_DET}
C {opin.sym} 0 -800 0 0 {name=p6 lab=VB_PPF}
C {opin.sym} 0 -780 0 0 {name=p7 lab=VB50}
C {opin.sym} 0 -760 0 0 {name=p8 lab=VB75}
C {iopin.sym} 0 -740 0 0 {name=p9 lab=AVDD}
C {iopin.sym} 0 -720 0 0 {name=p10 lab=AVSS}
T {tail reference} 200 -940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -840 0 0 {name=MREF l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -870 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 220 -840 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 260 -810 0 1 {name=l3 lab=AVSS}
C {lab_pin.sym} 260 -840 0 1 {name=l4 lab=AVSS}
T {every CML tail is L=1u, W scaled from this 50 uA device} 290 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -840 0 0 {name=RVBN w=4e-6 l=0.5e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -870 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 480 -810 0 0 {name=l6 lab=VBN}
T {50 ohm link, so IBIAS and VBN stay separate pins} 510 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 -840 0 0 {name=CREF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -870 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 720 -810 0 0 {name=l8 lab=AVSS}
T {1 pF on the drain, not the gate: with the tail gates on VBN the diode loop keeps its phase margin} 750 -800 0 0 0.2 0.2 {}
T {detector tail gate, off when DET_EN is low} 200 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -600 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -630 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 220 -600 0 0 {name=l10 lab=DET_EN}
C {lab_pin.sym} 260 -570 0 1 {name=l11 lab=DET_ENN}
C {lab_pin.sym} 260 -600 0 1 {name=l12 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -520 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -550 0 1 {name=l13 lab=DET_ENN}
C {lab_pin.sym} 220 -520 0 0 {name=l14 lab=DET_EN}
C {lab_pin.sym} 260 -490 0 1 {name=l15 lab=AVSS}
C {lab_pin.sym} 260 -520 0 1 {name=l16 lab=AVSS}
T {inverter on AVDD; DET_EN comes from DVDD} 290 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -600 0 0 {name=MSWN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -630 0 1 {name=l17 lab=VBN_DET}
C {lab_pin.sym} 460 -600 0 0 {name=l18 lab=DET_EN}
C {lab_pin.sym} 500 -570 0 1 {name=l19 lab=VBN}
C {lab_pin.sym} 500 -600 0 1 {name=l20 lab=AVSS}
T {transmission gate, L=1: at ss -40 C the pmos half passes VBN = 0.67 V with 0.15 V overdrive} 530 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -600 0 0 {name=MSWP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -630 0 1 {name=l21 lab=VBN}
C {lab_pin.sym} 700 -600 0 0 {name=l22 lab=DET_ENN}
C {lab_pin.sym} 740 -570 0 1 {name=l23 lab=VBN_DET}
C {lab_pin.sym} 740 -600 0 1 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -600 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -630 0 1 {name=l25 lab=VBN_DET}
C {lab_pin.sym} 940 -600 0 0 {name=l26 lab=DET_ENN}
C {lab_pin.sym} 980 -570 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 980 -600 0 1 {name=l28 lab=AVSS}
T {holds the detector tails off} 1010 -560 0 0 0.2 0.2 {}
T {VREF divider, 25 uA: four equal rppd} 200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 240 -340 0 0 {name=RD0 w=0.5e-6 l=19.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -370 0 0 {name=l29 lab=VREF}
C {lab_pin.sym} 240 -310 0 0 {name=l30 lab=VB75}
T {10 kohm each, equal units for an exact ratio} 270 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 -340 0 0 {name=RD1 w=0.5e-6 l=19.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -370 0 0 {name=l31 lab=VB75}
C {lab_pin.sym} 360 -310 0 0 {name=l32 lab=VB50}
C {sg13g2_pr/rppd.sym} 480 -340 0 0 {name=RD2 w=0.5e-6 l=19.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -370 0 0 {name=l33 lab=VB50}
C {lab_pin.sym} 480 -310 0 0 {name=l34 lab=VB_PPF}
C {sg13g2_pr/rppd.sym} 600 -340 0 0 {name=RD3 w=0.5e-6 l=19.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -370 0 0 {name=l35 lab=VB_PPF}
C {lab_pin.sym} 600 -310 0 0 {name=l36 lab=AVSS}
T {decoupling} 200 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 -140 0 0 {name=CPPF1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -170 0 0 {name=l37 lab=VB_PPF}
C {lab_pin.sym} 240 -110 0 0 {name=l38 lab=AVSS}
T {two 2.4 pF: AC ground for the undriven filter inputs} 270 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -140 0 0 {name=CPPF2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -170 0 0 {name=l39 lab=VB_PPF}
C {lab_pin.sym} 480 -110 0 0 {name=l40 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 720 -140 0 0 {name=C50 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -170 0 0 {name=l41 lab=VB50}
C {lab_pin.sym} 720 -110 0 0 {name=l42 lab=AVSS}
T {about 1 pF} 750 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 -140 0 0 {name=C75 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -170 0 0 {name=l43 lab=VB75}
C {lab_pin.sym} 960 -110 0 0 {name=l44 lab=AVSS}
T {about 1 pF} 990 -100 0 0 0.2 0.2 {}
