v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo_inbuf.sch  linear CML LO input buffer} -40 -760 0 0 0.4 0.4 {}
T {ports} -40 -700 0 0 0.3 0.3 {}
C {ipin.sym} 0 -660 0 0 {name=p1 lab=LO_P}
C {ipin.sym} 0 -640 0 0 {name=p2 lab=LO_N}
C {ipin.sym} 0 -620 0 0 {name=p3 lab=VBN}
C {ipin.sym} 0 -600 0 0 {name=p4 lab=VB75}
C {opin.sym} 0 -580 0 0 {name=p5 lab=OUT_P}
C {opin.sym} 0 -560 0 0 {name=p6 lab=OUT_N}
C {iopin.sym} 0 -540 0 0 {name=p7 lab=AVDD}
C {iopin.sym} 0 -520 0 0 {name=p8 lab=AVSS}
T {VB75 is not used: a 0.75 V gate leaves the tails in triode at ss and -40 C} -40 -480 0 0 0.2 0.2 {}
T {input coupling and gate bias} 200 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 -600 0 0 {name=CINP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -630 0 0 {name=l9 lab=LO_P}
C {lab_pin.sym} 240 -570 0 0 {name=l10 lab=GP}
T {1 pF, corner 16 MHz with 10 kohm} 270 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -600 0 0 {name=CINN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -630 0 0 {name=l11 lab=LO_N}
C {lab_pin.sym} 480 -570 0 0 {name=l12 lab=GN}
T {1 pF} 510 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -600 0 0 {name=RGP w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -630 0 0 {name=l13 lab=VG}
C {lab_pin.sym} 720 -570 0 0 {name=l14 lab=GP}
T {10 kohm bias feed} 750 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 -600 0 0 {name=RGN w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -630 0 0 {name=l15 lab=VG}
C {lab_pin.sym} 960 -570 0 0 {name=l16 lab=GN}
T {10 kohm bias feed} 990 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -600 0 0 {name=RDT w=0.5e-6 l=3.0e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -630 0 0 {name=l17 lab=AVDD}
C {lab_pin.sym} 1200 -570 0 0 {name=l18 lab=VG}
T {gate at 0.83 AVDD} 1230 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 -600 0 0 {name=RDB w=0.5e-6 l=16e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -630 0 0 {name=l19 lab=VG}
C {lab_pin.sym} 1440 -570 0 0 {name=l20 lab=AVSS}
T {divider about 120 uA} 1470 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 -600 0 0 {name=CVG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -630 0 0 {name=l21 lab=VG}
C {lab_pin.sym} 1680 -570 0 0 {name=l22 lab=AVSS}
T {0.6 pF decoupling} 1710 -560 0 0 0.2 0.2 {}
T {degenerated pair} 200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -300 0 0 {name=M1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -330 0 1 {name=l23 lab=DN}
C {lab_pin.sym} 220 -300 0 0 {name=l24 lab=GP}
C {lab_pin.sym} 260 -270 0 1 {name=l25 lab=SP}
C {lab_pin.sym} 260 -300 0 1 {name=l26 lab=AVSS}
T {25 uA/um: low Vgs at ss} 290 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -300 0 0 {name=M2 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=l27 lab=DP}
C {lab_pin.sym} 460 -300 0 0 {name=l28 lab=GN}
C {lab_pin.sym} 500 -270 0 1 {name=l29 lab=SN}
C {lab_pin.sym} 500 -300 0 1 {name=l30 lab=AVSS}
T {matches M1} 530 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -300 0 0 {name=RDEG w=2e-6 l=1.3e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -330 0 0 {name=l31 lab=SP}
C {lab_pin.sym} 720 -270 0 0 {name=l32 lab=SN}
T {about 200 ohm: HD3 under 3 %} 750 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 -300 0 0 {name=CDEG model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -330 0 0 {name=l33 lab=SP}
C {lab_pin.sym} 960 -270 0 0 {name=l34 lab=SN}
T {150 fF: lifts 5 GHz gain} 990 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=RLP w=2e-6 l=1.4e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 0 {name=l35 lab=AVDD}
C {lab_pin.sym} 1200 -270 0 0 {name=l36 lab=DP}
T {about 210 ohm: 0.42 V drop} 1230 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 -300 0 0 {name=RLN w=2e-6 l=1.4e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -330 0 0 {name=l37 lab=AVDD}
C {lab_pin.sym} 1440 -270 0 0 {name=l38 lab=DN}
T {matches RLP} 1470 -260 0 0 0.2 0.2 {}
T {tails and output coupling} 200 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -40 0 0 {name=MT1 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -70 0 1 {name=l39 lab=SP}
C {lab_pin.sym} 220 -40 0 0 {name=l40 lab=VBN}
C {lab_pin.sym} 260 -10 0 1 {name=l41 lab=AVSS}
C {lab_pin.sym} 260 -40 0 1 {name=l42 lab=AVSS}
T {N=40: 2 mA from VBN} 290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -40 0 0 {name=MT2 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -70 0 1 {name=l43 lab=SN}
C {lab_pin.sym} 460 -40 0 0 {name=l44 lab=VBN}
C {lab_pin.sym} 500 -10 0 1 {name=l45 lab=AVSS}
C {lab_pin.sym} 500 -40 0 1 {name=l46 lab=AVSS}
T {N=40: 2 mA} 530 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 -40 0 0 {name=COP model=cap_cmim w=34e-6 l=34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l47 lab=DP}
C {lab_pin.sym} 720 -10 0 0 {name=l48 lab=OUT_P}
T {1.8 pF into the filter node} 750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 -40 0 0 {name=CON model=cap_cmim w=34e-6 l=34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -70 0 0 {name=l49 lab=DN}
C {lab_pin.sym} 960 -10 0 0 {name=l50 lab=OUT_N}
T {1.8 pF} 990 0 0 0 0.2 0.2 {}
