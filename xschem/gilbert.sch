v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gilbert.sch  MOS Gilbert phase detector, AC-coupled ports} -40 -760 0 0 0.4 0.4 {}
T {ports} -40 -700 0 0 0.3 0.3 {}
C {ipin.sym} 0 -660 0 0 {name=p1 lab=SW_P}
C {ipin.sym} 0 -640 0 0 {name=p2 lab=SW_N}
C {ipin.sym} 0 -620 0 0 {name=p3 lab=GM_P}
C {ipin.sym} 0 -600 0 0 {name=p4 lab=GM_N}
C {opin.sym} 0 -580 0 0 {name=p5 lab=OUT_P}
C {opin.sym} 0 -560 0 0 {name=p6 lab=OUT_N}
C {ipin.sym} 0 -540 0 0 {name=p7 lab=VBN_DET}
C {ipin.sym} 0 -520 0 0 {name=p8 lab=VREF}
C {iopin.sym} 0 -500 0 0 {name=p9 lab=AVDD}
C {iopin.sym} 0 -480 0 0 {name=p10 lab=AVSS}
T {OUT_P sits above OUT_N when the SW and GM phases are more than 90 degrees apart} -40 -460 0 0 0.2 0.2 {}
T {port coupling} 200 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CSP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l1 lab=SW_P}
C {lab_pin.sym} 200 -70 0 0 {name=l2 lab=SG_P}
T {96 fF, about 6x the gates} 230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 -100 0 0 {name=CSN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 -130 0 0 {name=l3 lab=SW_N}
C {lab_pin.sym} 440 -70 0 0 {name=l4 lab=SG_N}
T {matches} 470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 -100 0 0 {name=CGP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -130 0 0 {name=l5 lab=GM_P}
C {lab_pin.sym} 680 -70 0 0 {name=l6 lab=GG_P}
T {same as the switch port} 710 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 -100 0 0 {name=CGN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l7 lab=GM_N}
C {lab_pin.sym} 920 -70 0 0 {name=l8 lab=GG_N}
T {matches} 950 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 -100 0 0 {name=RSP w=0.5e-6 l=40e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -130 0 0 {name=l9 lab=VREF}
C {lab_pin.sym} 1160 -70 0 0 {name=l10 lab=SG_P}
T {21 kohm, corner near 70 MHz} 1190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -100 0 0 {name=RSN w=0.5e-6 l=40e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -130 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 1400 -70 0 0 {name=l12 lab=SG_N}
T {matches} 1430 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 -100 0 0 {name=RGP w=0.5e-6 l=40e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -130 0 0 {name=l13 lab=VB_GM}
C {lab_pin.sym} 1640 -70 0 0 {name=l14 lab=GG_P}
T {21 kohm} 1670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 -100 0 0 {name=RGN w=0.5e-6 l=40e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -130 0 0 {name=l15 lab=VB_GM}
C {lab_pin.sym} 1880 -70 0 0 {name=l16 lab=GG_N}
T {matches} 1910 -60 0 0 0.2 0.2 {}
T {port biases from VREF} 200 80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RDT w=0.5e-6 l=29e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} 200 230 0 0 {name=l18 lab=VB_GM}
T {pair gates near 0.85 VREF} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 200 0 0 {name=RDB w=0.5e-6 l=163e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 170 0 0 {name=l19 lab=VB_GM}
C {lab_pin.sym} 440 230 0 0 {name=l20 lab=AVSS}
T {divider near 10 uA} 470 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 200 0 0 {name=CDG model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 170 0 0 {name=l21 lab=VB_GM}
C {lab_pin.sym} 680 230 0 0 {name=l22 lab=AVSS}
T {holds the bias against edge kicks} 710 240 0 0 0.2 0.2 {}
T {Gilbert core} 200 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MT l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 180 500 0 0 {name=l24 lab=VBN_DET}
C {lab_pin.sym} 220 530 0 1 {name=l25 lab=AVSS}
C {lab_pin.sym} 220 500 0 1 {name=l26 lab=AVSS}
T {N=10 from VBN_DET: 500 uA, off with DET_EN} 250 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 500 0 0 {name=MGP l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l27 lab=DA}
C {lab_pin.sym} 420 500 0 0 {name=l28 lab=GG_P}
C {lab_pin.sym} 460 530 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 460 500 0 1 {name=l30 lab=AVSS}
T {steers the whole tail at full swing} 490 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 500 0 0 {name=MGN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 470 0 1 {name=l31 lab=DB}
C {lab_pin.sym} 660 500 0 0 {name=l32 lab=GG_N}
C {lab_pin.sym} 700 530 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 700 500 0 1 {name=l34 lab=AVSS}
T {matches} 730 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 500 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 470 0 1 {name=l35 lab=OUT_P}
C {lab_pin.sym} 900 500 0 0 {name=l36 lab=SG_P}
C {lab_pin.sym} 940 530 0 1 {name=l37 lab=DA}
C {lab_pin.sym} 940 500 0 1 {name=l38 lab=AVSS}
T {8 um: quad mismatch sets the detector offset} 970 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 500 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 470 0 1 {name=l39 lab=OUT_N}
C {lab_pin.sym} 1140 500 0 0 {name=l40 lab=SG_N}
C {lab_pin.sym} 1180 530 0 1 {name=l41 lab=DA}
C {lab_pin.sym} 1180 500 0 1 {name=l42 lab=AVSS}
T {matches} 1210 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l43 lab=OUT_P}
C {lab_pin.sym} 1380 500 0 0 {name=l44 lab=SG_N}
C {lab_pin.sym} 1420 530 0 1 {name=l45 lab=DB}
C {lab_pin.sym} 1420 500 0 1 {name=l46 lab=AVSS}
T {matches} 1450 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 500 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 470 0 1 {name=l47 lab=OUT_N}
C {lab_pin.sym} 1620 500 0 0 {name=l48 lab=SG_P}
C {lab_pin.sym} 1660 530 0 1 {name=l49 lab=DB}
C {lab_pin.sym} 1660 500 0 1 {name=l50 lab=AVSS}
T {matches} 1690 540 0 0 0.2 0.2 {}
T {loads} 200 680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RLP w=2e-6 l=15.9e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l51 lab=AVDD}
C {lab_pin.sym} 200 830 0 0 {name=l52 lab=OUT_P}
T {2 kohm, 2 um wide for matching; both cells give 1 kohm} 230 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 800 0 0 {name=RLN w=2e-6 l=15.9e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 770 0 0 {name=l53 lab=AVDD}
C {lab_pin.sym} 440 830 0 0 {name=l54 lab=OUT_N}
T {matches} 470 840 0 0 0.2 0.2 {}
