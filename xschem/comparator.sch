v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch  StrongARM comparator with self-timed reset and SR latch} -40 -760 0 0 0.4 0.4 {}
T {ports} -40 -700 0 0 0.3 0.3 {}
C {ipin.sym} 0 -660 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -640 0 0 {name=p2 lab=INN}
C {ipin.sym} 0 -620 0 0 {name=p3 lab=CLK}
C {ipin.sym} 0 -600 0 0 {name=p4 lab=DET_EN}
C {opin.sym} 0 -580 0 0 {name=p5 lab=OUT}
C {iopin.sym} 0 -560 0 0 {name=p6 lab=AVDD}
C {iopin.sym} 0 -540 0 0 {name=p7 lab=AVSS}
C {iopin.sym} 0 -520 0 0 {name=p8 lab=DVDD}
C {iopin.sym} 0 -500 0 0 {name=p9 lab=DVSS}
T {OUT high after a strobe means INP was above INN} -40 -480 0 0 0.2 0.2 {}
T {strobe gating} 200 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MGA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=DVDD}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=STB_B}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=DVDD}
T {NAND3 on DVDD, logic levels} 250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -100 0 0 {name=MGB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -130 0 1 {name=l5 lab=DVDD}
C {lab_pin.sym} 420 -100 0 0 {name=l6 lab=DET_EN}
C {lab_pin.sym} 460 -70 0 1 {name=l7 lab=STB_B}
C {lab_pin.sym} 460 -100 0 1 {name=l8 lab=DVDD}
T {matches} 490 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -100 0 0 {name=MGC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l9 lab=STB_B}
C {lab_pin.sym} 660 -100 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 700 -70 0 1 {name=l11 lab=GS}
C {lab_pin.sym} 700 -100 0 1 {name=l12 lab=DVSS}
T {stack of three with MGF} 730 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -100 0 0 {name=MGD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -130 0 1 {name=l13 lab=GS}
C {lab_pin.sym} 900 -100 0 0 {name=l14 lab=DET_EN}
C {lab_pin.sym} 940 -70 0 1 {name=l15 lab=GT}
C {lab_pin.sym} 940 -100 0 1 {name=l16 lab=DVSS}
T {low DET_EN holds reset} 970 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -100 0 0 {name=MSP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -130 0 1 {name=l17 lab=DVDD}
C {lab_pin.sym} 1140 -100 0 0 {name=l18 lab=STB_B}
C {lab_pin.sym} 1180 -70 0 1 {name=l19 lab=STB}
C {lab_pin.sym} 1180 -100 0 1 {name=l20 lab=DVDD}
T {on DVDD: an AVDD inverter leaks with DET_EN low when AVDD is above DVDD} 1210 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l21 lab=STB}
C {lab_pin.sym} 1380 -100 0 0 {name=l22 lab=STB_B}
C {lab_pin.sym} 1420 -70 0 1 {name=l23 lab=DVSS}
C {lab_pin.sym} 1420 -100 0 1 {name=l24 lab=DVSS}
T {drives tail and precharge} 1450 -60 0 0 0.2 0.2 {}
T {StrongARM latch} 200 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MT l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=TS}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=STB}
C {lab_pin.sym} 220 230 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=AVSS}
T {weak tail: the pair gain hides the latch offset} 250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=MIP l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 1 {name=l29 lab=XP}
C {lab_pin.sym} 420 200 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 460 230 0 1 {name=l31 lab=TS}
C {lab_pin.sym} 460 200 0 1 {name=l32 lab=AVSS}
T {1 um for threshold at 0.55 V, area for 1.7 mV sigma} 490 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=MIN l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l33 lab=XN}
C {lab_pin.sym} 660 200 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 700 230 0 1 {name=l35 lab=TS}
C {lab_pin.sym} 700 200 0 1 {name=l36 lab=AVSS}
T {matches} 730 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 200 0 0 {name=MNP l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 170 0 1 {name=l37 lab=OP}
C {lab_pin.sym} 900 200 0 0 {name=l38 lab=ON}
C {lab_pin.sym} 940 230 0 1 {name=l39 lab=XP}
C {lab_pin.sym} 940 200 0 1 {name=l40 lab=AVSS}
T {long enough that its offset stays below the pair} 970 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=MNN l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l41 lab=ON}
C {lab_pin.sym} 1140 200 0 0 {name=l42 lab=OP}
C {lab_pin.sym} 1180 230 0 1 {name=l43 lab=XN}
C {lab_pin.sym} 1180 200 0 1 {name=l44 lab=AVSS}
T {matches} 1210 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPP l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l45 lab=AVDD}
C {lab_pin.sym} 1380 200 0 0 {name=l46 lab=ON}
C {lab_pin.sym} 1420 230 0 1 {name=l47 lab=OP}
C {lab_pin.sym} 1420 200 0 1 {name=l48 lab=AVDD}
T {same length as the NMOS pair} 1450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 200 0 0 {name=MPN l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 170 0 1 {name=l49 lab=AVDD}
C {lab_pin.sym} 1620 200 0 0 {name=l50 lab=OP}
C {lab_pin.sym} 1660 230 0 1 {name=l51 lab=ON}
C {lab_pin.sym} 1660 200 0 1 {name=l52 lab=AVDD}
T {matches} 1690 240 0 0 0.2 0.2 {}
T {precharge} 200 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MRO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l53 lab=AVDD}
C {lab_pin.sym} 180 500 0 0 {name=l54 lab=STB}
C {lab_pin.sym} 220 530 0 1 {name=l55 lab=OP}
C {lab_pin.sym} 220 500 0 1 {name=l56 lab=AVDD}
T {outputs high in reset} 250 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 500 0 0 {name=MRO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l57 lab=AVDD}
C {lab_pin.sym} 420 500 0 0 {name=l58 lab=STB}
C {lab_pin.sym} 460 530 0 1 {name=l59 lab=ON}
C {lab_pin.sym} 460 500 0 1 {name=l60 lab=AVDD}
T {matches} 490 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 500 0 0 {name=MRX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 470 0 1 {name=l61 lab=AVDD}
C {lab_pin.sym} 660 500 0 0 {name=l62 lab=STB}
C {lab_pin.sym} 700 530 0 1 {name=l63 lab=XP}
C {lab_pin.sym} 700 500 0 1 {name=l64 lab=AVDD}
T {clears the last decision from the pair drains} 730 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 500 0 0 {name=MRX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 470 0 1 {name=l65 lab=AVDD}
C {lab_pin.sym} 900 500 0 0 {name=l66 lab=STB}
C {lab_pin.sym} 940 530 0 1 {name=l67 lab=XN}
C {lab_pin.sym} 940 500 0 1 {name=l68 lab=AVDD}
T {matches} 970 540 0 0 0.2 0.2 {}
T {equal loads on the latch outputs} 200 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MIPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l69 lab=AVDD}
C {lab_pin.sym} 180 800 0 0 {name=l70 lab=OP}
C {lab_pin.sym} 220 830 0 1 {name=l71 lab=OP_B}
C {lab_pin.sym} 220 800 0 1 {name=l72 lab=AVDD}
T {inverters, so the SR state never loads OP and ON unequally} 250 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 800 0 0 {name=MIPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 770 0 1 {name=l73 lab=OP_B}
C {lab_pin.sym} 420 800 0 0 {name=l74 lab=OP}
C {lab_pin.sym} 460 830 0 1 {name=l75 lab=AVSS}
C {lab_pin.sym} 460 800 0 1 {name=l76 lab=AVSS}
T {matches} 490 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 800 0 0 {name=MINP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 770 0 1 {name=l77 lab=AVDD}
C {lab_pin.sym} 660 800 0 0 {name=l78 lab=ON}
C {lab_pin.sym} 700 830 0 1 {name=l79 lab=ON_B}
C {lab_pin.sym} 700 800 0 1 {name=l80 lab=AVDD}
T {matches} 730 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 800 0 0 {name=MINN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 770 0 1 {name=l81 lab=ON_B}
C {lab_pin.sym} 900 800 0 0 {name=l82 lab=ON}
C {lab_pin.sym} 940 830 0 1 {name=l83 lab=AVSS}
C {lab_pin.sym} 940 800 0 1 {name=l84 lab=AVSS}
T {matches} 970 840 0 0 0.2 0.2 {}
T {SR latch} 200 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=MSA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l85 lab=AVDD}
C {lab_pin.sym} 180 1100 0 0 {name=l86 lab=ON_B}
C {lab_pin.sym} 220 1130 0 1 {name=l87 lab=SA}
C {lab_pin.sym} 220 1100 0 1 {name=l88 lab=AVDD}
T {NOR pair, holds through reset} 250 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1100 0 0 {name=MSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1070 0 1 {name=l89 lab=SA}
C {lab_pin.sym} 420 1100 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 460 1130 0 1 {name=l91 lab=Q}
C {lab_pin.sym} 460 1100 0 1 {name=l92 lab=AVDD}
T {stack} 490 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1100 0 0 {name=MSC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1070 0 1 {name=l93 lab=Q}
C {lab_pin.sym} 660 1100 0 0 {name=l94 lab=ON_B}
C {lab_pin.sym} 700 1130 0 1 {name=l95 lab=AVSS}
C {lab_pin.sym} 700 1100 0 1 {name=l96 lab=AVSS}
T {matches} 730 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1100 0 0 {name=MSD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1070 0 1 {name=l97 lab=Q}
C {lab_pin.sym} 900 1100 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 940 1130 0 1 {name=l99 lab=AVSS}
C {lab_pin.sym} 940 1100 0 1 {name=l100 lab=AVSS}
T {matches} 970 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1100 0 0 {name=MSE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1070 0 1 {name=l101 lab=AVDD}
C {lab_pin.sym} 1140 1100 0 0 {name=l102 lab=OP_B}
C {lab_pin.sym} 1180 1130 0 1 {name=l103 lab=SB}
C {lab_pin.sym} 1180 1100 0 1 {name=l104 lab=AVDD}
T {matches} 1210 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MSF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l105 lab=SB}
C {lab_pin.sym} 1380 1100 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 1420 1130 0 1 {name=l107 lab=QB}
C {lab_pin.sym} 1420 1100 0 1 {name=l108 lab=AVDD}
T {matches} 1450 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1100 0 0 {name=MSG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1070 0 1 {name=l109 lab=QB}
C {lab_pin.sym} 1620 1100 0 0 {name=l110 lab=OP_B}
C {lab_pin.sym} 1660 1130 0 1 {name=l111 lab=AVSS}
C {lab_pin.sym} 1660 1100 0 1 {name=l112 lab=AVSS}
T {matches} 1690 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1100 0 0 {name=MSH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1070 0 1 {name=l113 lab=QB}
C {lab_pin.sym} 1860 1100 0 0 {name=l114 lab=Q}
C {lab_pin.sym} 1900 1130 0 1 {name=l115 lab=AVSS}
C {lab_pin.sym} 1900 1100 0 1 {name=l116 lab=AVSS}
T {matches} 1930 1140 0 0 0.2 0.2 {}
T {DVDD output buffer} 200 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l117 lab=DVDD}
C {lab_pin.sym} 180 1400 0 0 {name=l118 lab=Q}
C {lab_pin.sym} 220 1430 0 1 {name=l119 lab=QD}
C {lab_pin.sym} 220 1400 0 1 {name=l120 lab=DVDD}
T {level boundary} 250 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1400 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1370 0 1 {name=l121 lab=QD}
C {lab_pin.sym} 420 1400 0 0 {name=l122 lab=Q}
C {lab_pin.sym} 460 1430 0 1 {name=l123 lab=DVSS}
C {lab_pin.sym} 460 1400 0 1 {name=l124 lab=DVSS}
T {level boundary} 490 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1400 0 0 {name=MB2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1370 0 1 {name=l125 lab=DVDD}
C {lab_pin.sym} 660 1400 0 0 {name=l126 lab=QD}
C {lab_pin.sym} 700 1430 0 1 {name=l127 lab=OUT}
C {lab_pin.sym} 700 1400 0 1 {name=l128 lab=DVDD}
T {drives the SAR input} 730 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1400 0 0 {name=MB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1370 0 1 {name=l129 lab=OUT}
C {lab_pin.sym} 900 1400 0 0 {name=l130 lab=QD}
C {lab_pin.sym} 940 1430 0 1 {name=l131 lab=DVSS}
C {lab_pin.sym} 940 1400 0 1 {name=l132 lab=DVSS}
T {drives the SAR input} 970 1440 0 0 0.2 0.2 {}
T {self-timed reset} 200 1580 0 0 0.3 0.3 {}
T {The strobe ends once the latch has decided, so the kick of strobe and reset decays for about 18 ns before the next strobe, and none falls on the code change at the falling CLK edge.} 200 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=MGE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l133 lab=DVDD}
C {lab_pin.sym} 180 1700 0 0 {name=l134 lab=HOLD_B}
C {lab_pin.sym} 220 1730 0 1 {name=l135 lab=STB_B}
C {lab_pin.sym} 220 1700 0 1 {name=l136 lab=DVDD}
T {third input of the strobe NAND} 250 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1700 0 0 {name=MGF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1670 0 1 {name=l137 lab=GT}
C {lab_pin.sym} 420 1700 0 0 {name=l138 lab=HOLD_B}
C {lab_pin.sym} 460 1730 0 1 {name=l139 lab=DVSS}
C {lab_pin.sym} 460 1700 0 1 {name=l140 lab=DVSS}
T {low HOLD_B ends the strobe once decided} 490 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1700 0 0 {name=MDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1670 0 1 {name=l141 lab=DVDD}
C {lab_pin.sym} 660 1700 0 0 {name=l142 lab=OP_B}
C {lab_pin.sym} 700 1730 0 1 {name=l143 lab=ND}
C {lab_pin.sym} 700 1700 0 1 {name=l144 lab=DVDD}
T {NOR: DEC_B falls when either output has fallen} 730 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1700 0 0 {name=MDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1670 0 1 {name=l145 lab=ND}
C {lab_pin.sym} 900 1700 0 0 {name=l146 lab=ON_B}
C {lab_pin.sym} 940 1730 0 1 {name=l147 lab=DEC_B}
C {lab_pin.sym} 940 1700 0 1 {name=l148 lab=DVDD}
T {stack} 970 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1700 0 0 {name=MDC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1670 0 1 {name=l149 lab=DEC_B}
C {lab_pin.sym} 1140 1700 0 0 {name=l150 lab=OP_B}
C {lab_pin.sym} 1180 1730 0 1 {name=l151 lab=DVSS}
C {lab_pin.sym} 1180 1700 0 1 {name=l152 lab=DVSS}
T {equal load on OP_B and ON_B} 1210 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1700 0 0 {name=MDD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l153 lab=DEC_B}
C {lab_pin.sym} 1380 1700 0 0 {name=l154 lab=ON_B}
C {lab_pin.sym} 1420 1730 0 1 {name=l155 lab=DVSS}
C {lab_pin.sym} 1420 1700 0 1 {name=l156 lab=DVSS}
T {matches} 1450 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1700 0 0 {name=MHA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1670 0 1 {name=l157 lab=DVDD}
C {lab_pin.sym} 1620 1700 0 0 {name=l158 lab=CLK}
C {lab_pin.sym} 1660 1730 0 1 {name=l159 lab=HOLD_B}
C {lab_pin.sym} 1660 1700 0 1 {name=l160 lab=DVDD}
T {NAND latch: low CLK arms the next strobe} 1690 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1700 0 0 {name=MHB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1670 0 1 {name=l161 lab=DVDD}
C {lab_pin.sym} 1860 1700 0 0 {name=l162 lab=HOLD}
C {lab_pin.sym} 1900 1730 0 1 {name=l163 lab=HOLD_B}
C {lab_pin.sym} 1900 1700 0 1 {name=l164 lab=DVDD}
T {matches} 1930 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1700 0 0 {name=MHC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1670 0 1 {name=l165 lab=HOLD_B}
C {lab_pin.sym} 2100 1700 0 0 {name=l166 lab=CLK}
C {lab_pin.sym} 2140 1730 0 1 {name=l167 lab=NH1}
C {lab_pin.sym} 2140 1700 0 1 {name=l168 lab=DVSS}
T {stack} 2170 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1700 0 0 {name=MHD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1670 0 1 {name=l169 lab=NH1}
C {lab_pin.sym} 2340 1700 0 0 {name=l170 lab=HOLD}
C {lab_pin.sym} 2380 1730 0 1 {name=l171 lab=DVSS}
C {lab_pin.sym} 2380 1700 0 1 {name=l172 lab=DVSS}
T {matches} 2410 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1700 0 0 {name=MHE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1670 0 1 {name=l173 lab=DVDD}
C {lab_pin.sym} 2580 1700 0 0 {name=l174 lab=DEC_B}
C {lab_pin.sym} 2620 1730 0 1 {name=l175 lab=HOLD}
C {lab_pin.sym} 2620 1700 0 1 {name=l176 lab=DVDD}
T {a decision sets HOLD until CLK falls} 2650 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 1700 0 0 {name=MHF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 1670 0 1 {name=l177 lab=DVDD}
C {lab_pin.sym} 2820 1700 0 0 {name=l178 lab=HOLD_B}
C {lab_pin.sym} 2860 1730 0 1 {name=l179 lab=HOLD}
C {lab_pin.sym} 2860 1700 0 1 {name=l180 lab=DVDD}
T {matches} 2890 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1700 0 0 {name=MHG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 1670 0 1 {name=l181 lab=HOLD}
C {lab_pin.sym} 3060 1700 0 0 {name=l182 lab=DEC_B}
C {lab_pin.sym} 3100 1730 0 1 {name=l183 lab=NH2}
C {lab_pin.sym} 3100 1700 0 1 {name=l184 lab=DVSS}
T {stack} 3130 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 1700 0 0 {name=MHH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 1670 0 1 {name=l185 lab=NH2}
C {lab_pin.sym} 3300 1700 0 0 {name=l186 lab=HOLD_B}
C {lab_pin.sym} 3340 1730 0 1 {name=l187 lab=DVSS}
C {lab_pin.sym} 3340 1700 0 1 {name=l188 lab=DVSS}
T {matches} 3370 1740 0 0 0.2 0.2 {}
