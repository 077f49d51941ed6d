v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lim_buf.sch  nine-stage AC-coupled CML limiter} -40 -1060 0 0 0.4 0.4 {}
T {ports} -40 -1000 0 0 0.3 0.3 {}
C {ipin.sym} 0 -960 0 0 {name=p1 lab=IN_P}
C {ipin.sym} 0 -940 0 0 {name=p2 lab=IN_N}
C {ipin.sym} 0 -920 0 0 {name=p3 lab=VBN}
C {ipin.sym} 0 -900 0 0 {name=p4 lab=VG}
C {opin.sym} 0 -880 0 0 {name=p5 lab=OUT_P}
C {opin.sym} 0 -860 0 0 {name=p6 lab=OUT_N}
C {iopin.sym} 0 -840 0 0 {name=p7 lab=AVDD}
C {iopin.sym} 0 -820 0 0 {name=p8 lab=AVSS}
T {Every gate is fed from VG through 10 kohm. VG comes filtered from bias_gen, so the sources stay off the supply ripple.} -40 -780 0 0 0.2 0.2 {}
T {Loads drop about 0.85 V at tt: smaller drops leave too little gain for 0.9 Vpp at 5 GHz and 85 C. The tail currents follow bias_gen, about 28 uA/um of tail width at tt. Every tail is 6 % wider than the first cut of this bias, so that the whole circuit keeps 0.8 Vpp at ss and 5 GHz with the detector as load.} -40 -760 0 0 0.2 0.2 {}
T {stage 1} 200 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 -560 0 0 {name=C1P model=cap_cmim w=12.1e-6 l=12.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -590 0 0 {name=l1 lab=IN_P}
C {lab_pin.sym} 240 -530 0 0 {name=l2 lab=G1P}
T {220 fF, input coupling} 270 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -560 0 0 {name=C1N model=cap_cmim w=12.1e-6 l=12.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -590 0 0 {name=l3 lab=IN_N}
C {lab_pin.sym} 480 -530 0 0 {name=l4 lab=G1N}
T {matches} 510 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -560 0 0 {name=RB1P w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -590 0 0 {name=l5 lab=VG}
C {lab_pin.sym} 720 -530 0 0 {name=l6 lab=G1P}
T {10 kohm bias feed} 750 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 -560 0 0 {name=RB1N w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -590 0 0 {name=l7 lab=VG}
C {lab_pin.sym} 960 -530 0 0 {name=l8 lab=G1N}
T {matches} 990 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -560 0 0 {name=M1P l=0.13u w=3.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -590 0 1 {name=l9 lab=D1N}
C {lab_pin.sym} 1180 -560 0 0 {name=l10 lab=G1P}
C {lab_pin.sym} 1220 -530 0 1 {name=l11 lab=S1}
C {lab_pin.sym} 1220 -560 0 1 {name=l12 lab=AVSS}
T {about 28 uA/um: wider costs gain at 85 C, narrower costs tail headroom at ss} 1250 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -560 0 0 {name=M1N l=0.13u w=3.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -590 0 1 {name=l13 lab=D1P}
C {lab_pin.sym} 1420 -560 0 0 {name=l14 lab=G1N}
C {lab_pin.sym} 1460 -530 0 1 {name=l15 lab=S1}
C {lab_pin.sym} 1460 -560 0 1 {name=l16 lab=AVSS}
T {matches} 1490 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -560 0 0 {name=MT1 l=1u w=7.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -590 0 1 {name=l17 lab=S1}
C {lab_pin.sym} 1660 -560 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1700 -530 0 1 {name=l19 lab=AVSS}
C {lab_pin.sym} 1700 -560 0 1 {name=l20 lab=AVSS}
T {0.20 mA at tt} 1730 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 -560 0 0 {name=R1P w=0.5e-6 l=8.14e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -590 0 0 {name=l21 lab=AVDD}
C {lab_pin.sym} 1920 -530 0 0 {name=l22 lab=D1P}
T {4.27 kohm: 0.85 V drop} 1950 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 -560 0 0 {name=R1N w=0.5e-6 l=8.14e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -590 0 0 {name=l23 lab=AVDD}
C {lab_pin.sym} 2160 -530 0 0 {name=l24 lab=D1N}
T {matches} 2190 -520 0 0 0.2 0.2 {}
T {stage 2} 200 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 -360 0 0 {name=C2P model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -390 0 0 {name=l25 lab=D1P}
C {lab_pin.sym} 240 -330 0 0 {name=l26 lab=G2P}
T {108 fF coupling} 270 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -360 0 0 {name=C2N model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -390 0 0 {name=l27 lab=D1N}
C {lab_pin.sym} 480 -330 0 0 {name=l28 lab=G2N}
T {matches} 510 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -360 0 0 {name=RB2P w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -390 0 0 {name=l29 lab=VG}
C {lab_pin.sym} 720 -330 0 0 {name=l30 lab=G2P}
C {sg13g2_pr/rppd.sym} 960 -360 0 0 {name=RB2N w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -390 0 0 {name=l31 lab=VG}
C {lab_pin.sym} 960 -330 0 0 {name=l32 lab=G2N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -360 0 0 {name=M2P l=0.13u w=3.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -390 0 1 {name=l33 lab=D2N}
C {lab_pin.sym} 1180 -360 0 0 {name=l34 lab=G2P}
C {lab_pin.sym} 1220 -330 0 1 {name=l35 lab=S2}
C {lab_pin.sym} 1220 -360 0 1 {name=l36 lab=AVSS}
T {about 28 uA/um} 1250 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -360 0 0 {name=M2N l=0.13u w=3.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -390 0 1 {name=l37 lab=D2P}
C {lab_pin.sym} 1420 -360 0 0 {name=l38 lab=G2N}
C {lab_pin.sym} 1460 -330 0 1 {name=l39 lab=S2}
C {lab_pin.sym} 1460 -360 0 1 {name=l40 lab=AVSS}
T {matches} 1490 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -360 0 0 {name=MT2 l=1u w=8.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -390 0 1 {name=l41 lab=S2}
C {lab_pin.sym} 1660 -360 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 1700 -330 0 1 {name=l43 lab=AVSS}
C {lab_pin.sym} 1700 -360 0 1 {name=l44 lab=AVSS}
T {0.23 mA at tt} 1730 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 -360 0 0 {name=R2P w=0.5e-6 l=7.09e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -390 0 0 {name=l45 lab=AVDD}
C {lab_pin.sym} 1920 -330 0 0 {name=l46 lab=D2P}
T {3.74 kohm: 0.85 V drop} 1950 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 -360 0 0 {name=R2N w=0.5e-6 l=7.09e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -390 0 0 {name=l47 lab=AVDD}
C {lab_pin.sym} 2160 -330 0 0 {name=l48 lab=D2N}
T {matches} 2190 -320 0 0 0.2 0.2 {}
T {stage 3} 200 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 -160 0 0 {name=C3P model=cap_cmim w=9.5e-6 l=9.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -190 0 0 {name=l49 lab=D2P}
C {lab_pin.sym} 240 -130 0 0 {name=l50 lab=G3P}
T {135 fF coupling} 270 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -160 0 0 {name=C3N model=cap_cmim w=9.5e-6 l=9.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -190 0 0 {name=l51 lab=D2N}
C {lab_pin.sym} 480 -130 0 0 {name=l52 lab=G3N}
T {matches} 510 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -160 0 0 {name=RB3P w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -190 0 0 {name=l53 lab=VG}
C {lab_pin.sym} 720 -130 0 0 {name=l54 lab=G3P}
C {sg13g2_pr/rppd.sym} 960 -160 0 0 {name=RB3N w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -190 0 0 {name=l55 lab=VG}
C {lab_pin.sym} 960 -130 0 0 {name=l56 lab=G3N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 0 {name=M3P l=0.13u w=4.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 1 {name=l57 lab=D3N}
C {lab_pin.sym} 1180 -160 0 0 {name=l58 lab=G3P}
C {lab_pin.sym} 1220 -130 0 1 {name=l59 lab=S3}
C {lab_pin.sym} 1220 -160 0 1 {name=l60 lab=AVSS}
T {about 28 uA/um} 1250 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -160 0 0 {name=M3N l=0.13u w=4.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -190 0 1 {name=l61 lab=D3P}
C {lab_pin.sym} 1420 -160 0 0 {name=l62 lab=G3N}
C {lab_pin.sym} 1460 -130 0 1 {name=l63 lab=S3}
C {lab_pin.sym} 1460 -160 0 1 {name=l64 lab=AVSS}
T {matches} 1490 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -160 0 0 {name=MT3 l=1u w=10.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -190 0 1 {name=l65 lab=S3}
C {lab_pin.sym} 1660 -160 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 1700 -130 0 1 {name=l67 lab=AVSS}
C {lab_pin.sym} 1700 -160 0 1 {name=l68 lab=AVSS}
T {0.30 mA at tt} 1730 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 -160 0 0 {name=R3P w=0.5e-6 l=5.61e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -190 0 0 {name=l69 lab=AVDD}
C {lab_pin.sym} 1920 -130 0 0 {name=l70 lab=D3P}
T {2.99 kohm: 0.85 V drop} 1950 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 -160 0 0 {name=R3N w=0.5e-6 l=5.61e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -190 0 0 {name=l71 lab=AVDD}
C {lab_pin.sym} 2160 -130 0 0 {name=l72 lab=D3N}
T {matches} 2190 -120 0 0 0.2 0.2 {}
T {stage 4} 200 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 40 0 0 {name=C4P model=cap_cmim w=10.4e-6 l=10.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 10 0 0 {name=l73 lab=D3P}
C {lab_pin.sym} 240 70 0 0 {name=l74 lab=G4P}
T {162 fF coupling} 270 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 40 0 0 {name=C4N model=cap_cmim w=10.4e-6 l=10.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 10 0 0 {name=l75 lab=D3N}
C {lab_pin.sym} 480 70 0 0 {name=l76 lab=G4N}
T {matches} 510 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 40 0 0 {name=RB4P w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 10 0 0 {name=l77 lab=VG}
C {lab_pin.sym} 720 70 0 0 {name=l78 lab=G4P}
C {sg13g2_pr/rppd.sym} 960 40 0 0 {name=RB4N w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 10 0 0 {name=l79 lab=VG}
C {lab_pin.sym} 960 70 0 0 {name=l80 lab=G4N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=M4P l=0.13u w=5.9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 10 0 1 {name=l81 lab=D4N}
C {lab_pin.sym} 1180 40 0 0 {name=l82 lab=G4P}
C {lab_pin.sym} 1220 70 0 1 {name=l83 lab=S4}
C {lab_pin.sym} 1220 40 0 1 {name=l84 lab=AVSS}
T {about 28 uA/um} 1250 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 40 0 0 {name=M4N l=0.13u w=5.9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 10 0 1 {name=l85 lab=D4P}
C {lab_pin.sym} 1420 40 0 0 {name=l86 lab=G4N}
C {lab_pin.sym} 1460 70 0 1 {name=l87 lab=S4}
C {lab_pin.sym} 1460 40 0 1 {name=l88 lab=AVSS}
T {matches} 1490 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 40 0 0 {name=MT4 l=1u w=12.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 10 0 1 {name=l89 lab=S4}
C {lab_pin.sym} 1660 40 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 1700 70 0 1 {name=l91 lab=AVSS}
C {lab_pin.sym} 1700 40 0 1 {name=l92 lab=AVSS}
T {0.36 mA at tt} 1730 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 40 0 0 {name=R4P w=1e-6 l=9.43e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 10 0 0 {name=l93 lab=AVDD}
C {lab_pin.sym} 1920 70 0 0 {name=l94 lab=D4P}
T {2.49 kohm: 0.85 V drop} 1950 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 40 0 0 {name=R4N w=1e-6 l=9.43e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 10 0 0 {name=l95 lab=AVDD}
C {lab_pin.sym} 2160 70 0 0 {name=l96 lab=D4N}
T {matches} 2190 80 0 0 0.2 0.2 {}
T {stage 5} 200 140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 240 0 0 {name=C5P model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 210 0 0 {name=l97 lab=D4P}
C {lab_pin.sym} 240 270 0 0 {name=l98 lab=G5P}
T {216 fF coupling} 270 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 240 0 0 {name=C5N model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 210 0 0 {name=l99 lab=D4N}
C {lab_pin.sym} 480 270 0 0 {name=l100 lab=G5N}
T {matches} 510 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 240 0 0 {name=RB5P w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 210 0 0 {name=l101 lab=VG}
C {lab_pin.sym} 720 270 0 0 {name=l102 lab=G5P}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=RB5N w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 210 0 0 {name=l103 lab=VG}
C {lab_pin.sym} 960 270 0 0 {name=l104 lab=G5N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=M5P l=0.13u w=7.9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l105 lab=D5N}
C {lab_pin.sym} 1180 240 0 0 {name=l106 lab=G5P}
C {lab_pin.sym} 1220 270 0 1 {name=l107 lab=S5}
C {lab_pin.sym} 1220 240 0 1 {name=l108 lab=AVSS}
T {about 28 uA/um} 1250 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=M5N l=0.13u w=7.9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l109 lab=D5P}
C {lab_pin.sym} 1420 240 0 0 {name=l110 lab=G5N}
C {lab_pin.sym} 1460 270 0 1 {name=l111 lab=S5}
C {lab_pin.sym} 1460 240 0 1 {name=l112 lab=AVSS}
T {matches} 1490 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=MT5 l=1u w=17u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l113 lab=S5}
C {lab_pin.sym} 1660 240 0 0 {name=l114 lab=VBN}
C {lab_pin.sym} 1700 270 0 1 {name=l115 lab=AVSS}
C {lab_pin.sym} 1700 240 0 1 {name=l116 lab=AVSS}
T {0.47 mA at tt} 1730 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 240 0 0 {name=R5P w=1e-6 l=7e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 210 0 0 {name=l117 lab=AVDD}
C {lab_pin.sym} 1920 270 0 0 {name=l118 lab=D5P}
T {1.87 kohm: 0.85 V drop} 1950 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 240 0 0 {name=R5N w=1e-6 l=7e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 210 0 0 {name=l119 lab=AVDD}
C {lab_pin.sym} 2160 270 0 0 {name=l120 lab=D5N}
T {matches} 2190 280 0 0 0.2 0.2 {}
T {stage 6} 200 340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 440 0 0 {name=C6P model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 410 0 0 {name=l121 lab=D5P}
C {lab_pin.sym} 240 470 0 0 {name=l122 lab=G6P}
T {269 fF coupling} 270 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 440 0 0 {name=C6N model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 410 0 0 {name=l123 lab=D5N}
C {lab_pin.sym} 480 470 0 0 {name=l124 lab=G6N}
T {matches} 510 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 440 0 0 {name=RB6P w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 410 0 0 {name=l125 lab=VG}
C {lab_pin.sym} 720 470 0 0 {name=l126 lab=G6P}
C {sg13g2_pr/rppd.sym} 960 440 0 0 {name=RB6N w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 410 0 0 {name=l127 lab=VG}
C {lab_pin.sym} 960 470 0 0 {name=l128 lab=G6N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=M6P l=0.13u w=9.9u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l129 lab=D6N}
C {lab_pin.sym} 1180 440 0 0 {name=l130 lab=G6P}
C {lab_pin.sym} 1220 470 0 1 {name=l131 lab=S6}
C {lab_pin.sym} 1220 440 0 1 {name=l132 lab=AVSS}
T {about 28 uA/um} 1250 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 440 0 0 {name=M6N l=0.13u w=9.9u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l133 lab=D6P}
C {lab_pin.sym} 1420 440 0 0 {name=l134 lab=G6N}
C {lab_pin.sym} 1460 470 0 1 {name=l135 lab=S6}
C {lab_pin.sym} 1460 440 0 1 {name=l136 lab=AVSS}
T {matches} 1490 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 440 0 0 {name=MT6 l=1u w=21.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 410 0 1 {name=l137 lab=S6}
C {lab_pin.sym} 1660 440 0 0 {name=l138 lab=VBN}
C {lab_pin.sym} 1700 470 0 1 {name=l139 lab=AVSS}
C {lab_pin.sym} 1700 440 0 1 {name=l140 lab=AVSS}
T {0.59 mA at tt} 1730 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 440 0 0 {name=R6P w=1e-6 l=5.54e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 410 0 0 {name=l141 lab=AVDD}
C {lab_pin.sym} 1920 470 0 0 {name=l142 lab=D6P}
T {1.49 kohm: 0.85 V drop} 1950 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 440 0 0 {name=R6N w=1e-6 l=5.54e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 410 0 0 {name=l143 lab=AVDD}
C {lab_pin.sym} 2160 470 0 0 {name=l144 lab=D6N}
T {matches} 2190 480 0 0 0.2 0.2 {}
T {stage 7} 200 540 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 640 0 0 {name=C7P model=cap_cmim w=15.3e-6 l=15.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 610 0 0 {name=l145 lab=D6P}
C {lab_pin.sym} 240 670 0 0 {name=l146 lab=G7P}
T {351 fF coupling} 270 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 640 0 0 {name=C7N model=cap_cmim w=15.3e-6 l=15.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 610 0 0 {name=l147 lab=D6N}
C {lab_pin.sym} 480 670 0 0 {name=l148 lab=G7N}
T {matches} 510 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 640 0 0 {name=RB7P w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 610 0 0 {name=l149 lab=VG}
C {lab_pin.sym} 720 670 0 0 {name=l150 lab=G7P}
C {sg13g2_pr/rppd.sym} 960 640 0 0 {name=RB7N w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 610 0 0 {name=l151 lab=VG}
C {lab_pin.sym} 960 670 0 0 {name=l152 lab=G7N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=M7P l=0.13u w=12.8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l153 lab=D7N}
C {lab_pin.sym} 1180 640 0 0 {name=l154 lab=G7P}
C {lab_pin.sym} 1220 670 0 1 {name=l155 lab=S7}
C {lab_pin.sym} 1220 640 0 1 {name=l156 lab=AVSS}
T {about 28 uA/um} 1250 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 640 0 0 {name=M7N l=0.13u w=12.8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 610 0 1 {name=l157 lab=D7P}
C {lab_pin.sym} 1420 640 0 0 {name=l158 lab=G7N}
C {lab_pin.sym} 1460 670 0 1 {name=l159 lab=S7}
C {lab_pin.sym} 1460 640 0 1 {name=l160 lab=AVSS}
T {matches} 1490 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 640 0 0 {name=MT7 l=1u w=27.6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l161 lab=S7}
C {lab_pin.sym} 1660 640 0 0 {name=l162 lab=VBN}
C {lab_pin.sym} 1700 670 0 1 {name=l163 lab=AVSS}
C {lab_pin.sym} 1700 640 0 1 {name=l164 lab=AVSS}
T {0.76 mA at tt} 1730 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 640 0 0 {name=R7P w=1e-6 l=4.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 610 0 0 {name=l165 lab=AVDD}
C {lab_pin.sym} 1920 670 0 0 {name=l166 lab=D7P}
T {1.15 kohm: 0.85 V drop} 1950 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 640 0 0 {name=R7N w=1e-6 l=4.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 610 0 0 {name=l167 lab=AVDD}
C {lab_pin.sym} 2160 670 0 0 {name=l168 lab=D7N}
T {matches} 2190 680 0 0 0.2 0.2 {}
T {stage 8} 200 740 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 840 0 0 {name=C8P model=cap_cmim w=17.5e-6 l=17.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 810 0 0 {name=l169 lab=D7P}
C {lab_pin.sym} 240 870 0 0 {name=l170 lab=G8P}
T {459 fF coupling} 270 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 840 0 0 {name=C8N model=cap_cmim w=17.5e-6 l=17.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 810 0 0 {name=l171 lab=D7N}
C {lab_pin.sym} 480 870 0 0 {name=l172 lab=G8N}
T {matches} 510 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 840 0 0 {name=RB8P w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 810 0 0 {name=l173 lab=VG}
C {lab_pin.sym} 720 870 0 0 {name=l174 lab=G8P}
C {sg13g2_pr/rppd.sym} 960 840 0 0 {name=RB8N w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 810 0 0 {name=l175 lab=VG}
C {lab_pin.sym} 960 870 0 0 {name=l176 lab=G8N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 840 0 0 {name=M8P l=0.13u w=16.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=l177 lab=D8N}
C {lab_pin.sym} 1180 840 0 0 {name=l178 lab=G8P}
C {lab_pin.sym} 1220 870 0 1 {name=l179 lab=S8}
C {lab_pin.sym} 1220 840 0 1 {name=l180 lab=AVSS}
T {about 28 uA/um} 1250 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 840 0 0 {name=M8N l=0.13u w=16.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 810 0 1 {name=l181 lab=D8P}
C {lab_pin.sym} 1420 840 0 0 {name=l182 lab=G8N}
C {lab_pin.sym} 1460 870 0 1 {name=l183 lab=S8}
C {lab_pin.sym} 1460 840 0 1 {name=l184 lab=AVSS}
T {matches} 1490 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 840 0 0 {name=MT8 l=1u w=36u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 1 {name=l185 lab=S8}
C {lab_pin.sym} 1660 840 0 0 {name=l186 lab=VBN}
C {lab_pin.sym} 1700 870 0 1 {name=l187 lab=AVSS}
C {lab_pin.sym} 1700 840 0 1 {name=l188 lab=AVSS}
T {1.03 mA at tt} 1730 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 840 0 0 {name=R8P w=2e-6 l=6.53e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 810 0 0 {name=l189 lab=AVDD}
C {lab_pin.sym} 1920 870 0 0 {name=l190 lab=D8P}
T {880 ohm: 0.9 V drop} 1950 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 840 0 0 {name=R8N w=2e-6 l=6.53e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 810 0 0 {name=l191 lab=AVDD}
C {lab_pin.sym} 2160 870 0 0 {name=l192 lab=D8N}
T {matches} 2190 880 0 0 0.2 0.2 {}
T {stage 9, output} 200 940 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 1040 0 0 {name=C9P model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1010 0 0 {name=l193 lab=D8P}
C {lab_pin.sym} 240 1070 0 0 {name=l194 lab=G9P}
T {542 fF coupling} 270 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 1040 0 0 {name=C9N model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1010 0 0 {name=l195 lab=D8N}
C {lab_pin.sym} 480 1070 0 0 {name=l196 lab=G9N}
T {matches} 510 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1040 0 0 {name=RB9P w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1010 0 0 {name=l197 lab=VG}
C {lab_pin.sym} 720 1070 0 0 {name=l198 lab=G9P}
C {sg13g2_pr/rppd.sym} 960 1040 0 0 {name=RB9N w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1010 0 0 {name=l199 lab=VG}
C {lab_pin.sym} 960 1070 0 0 {name=l200 lab=G9N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=M9P l=0.13u w=34.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l201 lab=OUT_N}
C {lab_pin.sym} 1180 1040 0 0 {name=l202 lab=G9P}
C {lab_pin.sym} 1220 1070 0 1 {name=l203 lab=S9}
C {lab_pin.sym} 1220 1040 0 1 {name=l204 lab=AVSS}
T {about 35 uA/um: wider loads the output, narrower costs tail voltage at slow} 1250 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=M9N l=0.13u w=34.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 1 {name=l205 lab=OUT_P}
C {lab_pin.sym} 1420 1040 0 0 {name=l206 lab=G9N}
C {lab_pin.sym} 1460 1070 0 1 {name=l207 lab=S9}
C {lab_pin.sym} 1460 1040 0 1 {name=l208 lab=AVSS}
T {matches} 1490 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=MT9 l=1u w=91.2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l209 lab=S9}
C {lab_pin.sym} 1660 1040 0 0 {name=l210 lab=VBN}
C {lab_pin.sym} 1700 1070 0 1 {name=l211 lab=AVSS}
C {lab_pin.sym} 1700 1040 0 1 {name=l212 lab=AVSS}
T {2.54 mA at tt: the swing at 5 GHz and ss follows this current into the output capacitance} 1730 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 1040 0 0 {name=R9P w=2e-6 l=2.26e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1010 0 0 {name=l213 lab=AVDD}
C {lab_pin.sym} 1920 1070 0 0 {name=l214 lab=OUT_P}
T {327 ohm: 0.83 V drop} 1950 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 1040 0 0 {name=R9N w=2e-6 l=2.26e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 1010 0 0 {name=l215 lab=AVDD}
C {lab_pin.sym} 2160 1070 0 0 {name=l216 lab=OUT_N}
T {matches} 2190 1080 0 0 0.2 0.2 {}
