v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ppf.sch  single-stage RC polyphase filter, triode-tuned} -40 -520 0 0 0.4 0.4 {}
T {--- ports ---} -40 -460 0 0 0.3 0.3 {}
C {ipin.sym} 0 -420 0 0 {name=p1 lab=IN_P}
C {ipin.sym} 0 -400 0 0 {name=p2 lab=IN_N}
C {iopin.sym} 0 -380 0 0 {name=p3 lab=VB_PPF}
C {ipin.sym} 0 -360 0 0 {name=p4 lab=TUNE_I}
C {ipin.sym} 0 -340 0 0 {name=p5 lab=TUNE_Q}
C {opin.sym} 0 -320 0 0 {name=p6 lab=OI_P}
C {opin.sym} 0 -300 0 0 {name=p7 lab=OI_N}
C {opin.sym} 0 -280 0 0 {name=p8 lab=OQ_P}
C {opin.sym} 0 -260 0 0 {name=p9 lab=OQ_N}
C {iopin.sym} 0 -240 0 0 {name=p10 lab=AVSS}
T {--- I branches: R from the drive, C to the 0.25 V node (low-pass) ---} 200 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 240 -340 0 0 {name=RIP w=2e-6 l=3.6e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -370 0 0 {name=l1 lab=IN_P}
C {lab_pin.sym} 240 -310 0 0 {name=l2 lab=OI_P}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -340 0 0 {name=MIP l=0.4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -370 0 1 {name=l3 lab=IN_P}
C {lab_pin.sym} 320 -340 0 0 {name=l4 lab=TUNE_I}
C {lab_pin.sym} 360 -310 0 1 {name=l5 lab=OI_P}
C {lab_pin.sym} 360 -340 0 1 {name=l6 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 460 -340 0 0 {name=CIP model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -370 0 0 {name=l7 lab=OI_P}
C {lab_pin.sym} 460 -310 0 0 {name=l8 lab=VB_PPF}
C {sg13g2_pr/rppd.sym} 240 -200 0 0 {name=RIN w=2e-6 l=3.6e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -230 0 0 {name=l9 lab=IN_N}
C {lab_pin.sym} 240 -170 0 0 {name=l10 lab=OI_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -200 0 0 {name=MIN l=0.4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -230 0 1 {name=l11 lab=IN_N}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=TUNE_I}
C {lab_pin.sym} 360 -170 0 1 {name=l13 lab=OI_N}
C {lab_pin.sym} 360 -200 0 1 {name=l14 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 460 -200 0 0 {name=CIN model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -230 0 0 {name=l15 lab=OI_N}
C {lab_pin.sym} 460 -170 0 0 {name=l16 lab=VB_PPF}
T {--- Q branches: C from the drive, R to the 0.25 V node (high-pass) ---} 600 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 640 -340 0 0 {name=RQP w=2e-6 l=3.6e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -370 0 0 {name=l17 lab=VB_PPF}
C {lab_pin.sym} 640 -310 0 0 {name=l18 lab=OQ_P}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -340 0 0 {name=MQP l=0.4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -370 0 1 {name=l19 lab=VB_PPF}
C {lab_pin.sym} 720 -340 0 0 {name=l20 lab=TUNE_Q}
C {lab_pin.sym} 760 -310 0 1 {name=l21 lab=OQ_P}
C {lab_pin.sym} 760 -340 0 1 {name=l22 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 860 -340 0 0 {name=CQP model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 -370 0 0 {name=l23 lab=OQ_P}
C {lab_pin.sym} 860 -310 0 0 {name=l24 lab=IN_P}
C {sg13g2_pr/rppd.sym} 640 -200 0 0 {name=RQN w=2e-6 l=3.6e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -230 0 0 {name=l25 lab=VB_PPF}
C {lab_pin.sym} 640 -170 0 0 {name=l26 lab=OQ_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -200 0 0 {name=MQN l=0.4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -230 0 1 {name=l27 lab=VB_PPF}
C {lab_pin.sym} 720 -200 0 0 {name=l28 lab=TUNE_Q}
C {lab_pin.sym} 760 -170 0 1 {name=l29 lab=OQ_N}
C {lab_pin.sym} 760 -200 0 1 {name=l30 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 860 -200 0 0 {name=CQN model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 -230 0 0 {name=l31 lab=OQ_N}
C {lab_pin.sym} 860 -170 0 0 {name=l32 lab=IN_N}
T {--- driven-node bias to VB_PPF ---} 200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 240 -20 0 0 {name=RBP w=0.5e-6 l=8e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -50 0 0 {name=l33 lab=IN_P}
C {lab_pin.sym} 240 10 0 0 {name=l34 lab=VB_PPF}
C {sg13g2_pr/rppd.sym} 340 -20 0 0 {name=RBN w=0.5e-6 l=8e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -50 0 0 {name=l35 lab=IN_N}
C {lab_pin.sym} 340 10 0 0 {name=l36 lab=VB_PPF}
T {R = 500 ohm, C = 90 fF with the shunt and load: centre near 3.5 GHz} 200 -130 0 0 0.2 0.2 {}
T {rppd 2/3.6 um: wide for matching, about 500 ohm} 200 -150 0 0 0.2 0.2 {}
T {shunt 4/0.4 um: L from the ss -40 C threshold sweep, W sets the +/-8 degree span} 600 -150 0 0 0.2 0.2 {}
T {cmim 8.5 x 8.5 um: about 75 fF, the rest of C is shunt and limiter input} 600 -130 0 0 0.2 0.2 {}
T {bias rppd 0.5/8 um: about 16 kohm, 30 times R so the drive is barely loaded} 200 40 0 0 0.2 0.2 {}
