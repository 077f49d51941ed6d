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
T {OUT_P sits above OUT_N when the SW and GM phases are more than 90 degrees apart} -40 -440 0 0 0.2 0.2 {}
T {Every current is copied from VBN_DET, so the cell turns off when DET_EN falls} -40 -420 0 0 0.2 0.2 {}
T {port coupling} 200 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CSP model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l1 lab=SW_P}
C {lab_pin.sym} 200 -70 0 0 {name=l2 lab=SG_P}
T {340 fF, ten times the gate node: 0.7 Vpp still switches at 5 GHz} 230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -100 0 0 {name=CSN model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -130 0 0 {name=l3 lab=SW_N}
C {lab_pin.sym} 560 -70 0 0 {name=l4 lab=SG_N}
T {matches} 590 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=CGP model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l5 lab=GM_P}
C {lab_pin.sym} 800 -70 0 0 {name=l6 lab=GG_P}
T {same as the switch port} 830 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -100 0 0 {name=CGN model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -130 0 0 {name=l7 lab=GM_N}
C {lab_pin.sym} 1040 -70 0 0 {name=l8 lab=GG_N}
T {matches} 1070 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 -100 0 0 {name=RSP w=0.5e-6 l=19e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -130 0 0 {name=l9 lab=VB_SW}
C {lab_pin.sym} 1280 -70 0 0 {name=l10 lab=SG_P}
T {10 kohm: 3.4 ns with the coupling, settled before the search} 1310 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 -100 0 0 {name=RSN w=0.5e-6 l=19e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -130 0 0 {name=l11 lab=VB_SW}
C {lab_pin.sym} 1640 -70 0 0 {name=l12 lab=SG_N}
T {matches} 1670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 -100 0 0 {name=RGP w=0.5e-6 l=19e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -130 0 0 {name=l13 lab=VB_GM}
C {lab_pin.sym} 1880 -70 0 0 {name=l14 lab=GG_P}
T {same as the switch port} 1910 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 -100 0 0 {name=RGN w=0.5e-6 l=19e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -130 0 0 {name=l15 lab=VB_GM}
C {lab_pin.sym} 2120 -70 0 0 {name=l16 lab=GG_N}
T {matches} 2150 -60 0 0 0.2 0.2 {}
T {switch gate bias, 0.875 VREF} 200 80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RST w=0.5e-6 l=24e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} 200 230 0 0 {name=l18 lab=VB_SW}
T {12.6 kohm} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 200 0 0 {name=RSB w=0.5e-6 l=168e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 170 0 0 {name=l19 lab=VB_SW}
C {lab_pin.sym} 440 230 0 0 {name=l20 lab=AVSS}
T {87.5 kohm, 10 uA from VREF} 470 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 200 0 0 {name=CDS model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 170 0 0 {name=l21 lab=VB_SW}
C {lab_pin.sym} 680 230 0 0 {name=l22 lab=AVSS}
T {holds the bias against edge kicks} 710 240 0 0 0.2 0.2 {}
T {bias copy from VBN_DET} 200 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l23 lab=PB}
C {lab_pin.sym} 180 500 0 0 {name=l24 lab=VBN_DET}
C {lab_pin.sym} 220 530 0 1 {name=l25 lab=AVSS}
C {lab_pin.sym} 220 500 0 1 {name=l26 lab=AVSS}
T {same as the VBN_DET diode: 50 uA} 250 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 500 0 0 {name=MPD l=2u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 470 0 1 {name=l27 lab=AVDD}
C {lab_pin.sym} 540 500 0 0 {name=l28 lab=PB}
C {lab_pin.sym} 580 530 0 1 {name=l29 lab=PB}
C {lab_pin.sym} 580 500 0 1 {name=l30 lab=AVDD}
T {eight 3 um fingers, long for matching} 610 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 500 0 0 {name=MPR l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 470 0 1 {name=l31 lab=AVDD}
C {lab_pin.sym} 900 500 0 0 {name=l32 lab=PB}
C {lab_pin.sym} 940 530 0 1 {name=l33 lab=VB_GM}
C {lab_pin.sym} 940 500 0 1 {name=l34 lab=AVDD}
T {a quarter of MPD: 12.5 uA} 970 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 500 0 0 {name=MPT l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 470 0 1 {name=l35 lab=AVDD}
C {lab_pin.sym} 1260 500 0 0 {name=l36 lab=PB}
C {lab_pin.sym} 1300 530 0 1 {name=l37 lab=VBT}
C {lab_pin.sym} 1300 500 0 1 {name=l38 lab=AVDD}
T {a quarter of MPD: 12.5 uA} 1330 540 0 0 0.2 0.2 {}
T {transconductor gate bias: replica finger over 0.2 V, so the tail keeps its drain voltage} 200 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l39 lab=VB_GM}
C {lab_pin.sym} 180 800 0 0 {name=l40 lab=VB_GM}
C {lab_pin.sym} 220 830 0 1 {name=l41 lab=RX}
C {lab_pin.sym} 220 800 0 1 {name=l42 lab=AVSS}
T {replica of the pair near its current density} 250 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 800 0 0 {name=RX w=0.5e-6 l=48e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 770 0 0 {name=l43 lab=RX}
C {lab_pin.sym} 560 830 0 0 {name=l44 lab=AVSS}
T {25 kohm} 590 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=CDG model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l45 lab=VB_GM}
C {lab_pin.sym} 800 830 0 0 {name=l46 lab=AVSS}
T {holds the bias against edge kicks} 830 840 0 0 0.2 0.2 {}
T {tail} 200 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MD l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l47 lab=VBT}
C {lab_pin.sym} 180 1100 0 0 {name=l48 lab=VBT}
C {lab_pin.sym} 220 1130 0 1 {name=l49 lab=AVSS}
C {lab_pin.sym} 220 1100 0 1 {name=l50 lab=AVSS}
T {low density: the tail works from 0.15 V} 250 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1100 0 0 {name=MT l=1u w=104u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1070 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 540 1100 0 0 {name=l52 lab=VBT}
C {lab_pin.sym} 580 1130 0 1 {name=l53 lab=AVSS}
C {lab_pin.sym} 580 1100 0 1 {name=l54 lab=AVSS}
T {thirteen 8 um fingers, 28 times MD: 350 uA at tt} 610 1140 0 0 0.2 0.2 {}
T {Gilbert core} 200 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MGP l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l55 lab=DA}
C {lab_pin.sym} 180 1400 0 0 {name=l56 lab=GG_P}
C {lab_pin.sym} 220 1430 0 1 {name=l57 lab=TAIL}
C {lab_pin.sym} 220 1400 0 1 {name=l58 lab=AVSS}
T {four 2 um fingers} 250 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1400 0 0 {name=MGN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1370 0 1 {name=l59 lab=DB}
C {lab_pin.sym} 540 1400 0 0 {name=l60 lab=GG_N}
C {lab_pin.sym} 580 1430 0 1 {name=l61 lab=TAIL}
C {lab_pin.sym} 580 1400 0 1 {name=l62 lab=AVSS}
T {matches} 610 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1400 0 0 {name=M1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1370 0 1 {name=l63 lab=OUT_P}
C {lab_pin.sym} 900 1400 0 0 {name=l64 lab=SG_P}
C {lab_pin.sym} 940 1430 0 1 {name=l65 lab=DA}
C {lab_pin.sym} 940 1400 0 1 {name=l66 lab=AVSS}
T {quad mismatch sets the detector offset} 970 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1400 0 0 {name=M2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 1 {name=l67 lab=OUT_N}
C {lab_pin.sym} 1260 1400 0 0 {name=l68 lab=SG_N}
C {lab_pin.sym} 1300 1430 0 1 {name=l69 lab=DA}
C {lab_pin.sym} 1300 1400 0 1 {name=l70 lab=AVSS}
T {matches} 1330 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1400 0 0 {name=M3 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1370 0 1 {name=l71 lab=OUT_P}
C {lab_pin.sym} 1620 1400 0 0 {name=l72 lab=SG_N}
C {lab_pin.sym} 1660 1430 0 1 {name=l73 lab=DB}
C {lab_pin.sym} 1660 1400 0 1 {name=l74 lab=AVSS}
T {matches} 1690 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=M4 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l75 lab=OUT_N}
C {lab_pin.sym} 1980 1400 0 0 {name=l76 lab=SG_P}
C {lab_pin.sym} 2020 1430 0 1 {name=l77 lab=DB}
C {lab_pin.sym} 2020 1400 0 1 {name=l78 lab=AVSS}
T {matches} 2050 1440 0 0 0.2 0.2 {}
T {loads and bleeds} 200 1580 0 0 0.3 0.3 {}
T {The bleeds carry about 30 % of the current on each side, so larger loads give the same drop} 200 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1700 0 0 {name=RLP w=2e-6 l=26.5e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1670 0 0 {name=l79 lab=AVDD}
C {lab_pin.sym} 200 1730 0 0 {name=l80 lab=OUT_P}
T {3.4 kohm; both cells give 1.7 kohm} 230 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1700 0 0 {name=RLN w=2e-6 l=26.5e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1670 0 0 {name=l81 lab=AVDD}
C {lab_pin.sym} 560 1730 0 0 {name=l82 lab=OUT_N}
T {matches} 590 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1700 0 0 {name=MBP l=2u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1670 0 1 {name=l83 lab=AVDD}
C {lab_pin.sym} 900 1700 0 0 {name=l84 lab=PB}
C {lab_pin.sym} 940 1730 0 1 {name=l85 lab=OUT_P}
C {lab_pin.sym} 940 1700 0 1 {name=l86 lab=AVDD}
T {as MPD: 50 uA} 970 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1700 0 0 {name=MBN l=2u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1670 0 1 {name=l87 lab=AVDD}
C {lab_pin.sym} 1260 1700 0 0 {name=l88 lab=PB}
C {lab_pin.sym} 1300 1730 0 1 {name=l89 lab=OUT_N}
C {lab_pin.sym} 1300 1700 0 1 {name=l90 lab=AVDD}
T {matches} 1330 1740 0 0 0.2 0.2 {}
