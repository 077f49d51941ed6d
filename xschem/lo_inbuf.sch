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
C {ipin.sym} 0 -600 0 0 {name=p4 lab=VG}
C {opin.sym} 0 -580 0 0 {name=p5 lab=OUT_P}
C {opin.sym} 0 -560 0 0 {name=p6 lab=OUT_N}
C {iopin.sym} 0 -540 0 0 {name=p7 lab=AVDD}
C {iopin.sym} 0 -520 0 0 {name=p8 lab=AVSS}
T {VG comes filtered from bias_gen and is shared with the limiters} -40 -480 0 0 0.2 0.2 {}
T {input coupling and gate bias} 200 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 -600 0 0 {name=CINP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -630 0 0 {name=l1 lab=LO_P}
C {lab_pin.sym} 240 -570 0 0 {name=l2 lab=GP}
T {1 pF, corner 16 MHz with 10 kohm} 270 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -600 0 0 {name=CINN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -630 0 0 {name=l3 lab=LO_N}
C {lab_pin.sym} 480 -570 0 0 {name=l4 lab=GN}
T {1 pF} 510 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -600 0 0 {name=RGP w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -630 0 0 {name=l5 lab=VG}
C {lab_pin.sym} 720 -570 0 0 {name=l6 lab=GP}
T {10 kohm bias feed} 750 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 -600 0 0 {name=RGN w=0.5e-6 l=20e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -630 0 0 {name=l7 lab=VG}
C {lab_pin.sym} 960 -570 0 0 {name=l8 lab=GN}
T {10 kohm bias feed} 990 -560 0 0 0.2 0.2 {}
T {degenerated pair} 200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -300 0 0 {name=M1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -330 0 1 {name=l9 lab=DN}
C {lab_pin.sym} 220 -300 0 0 {name=l10 lab=GP}
C {lab_pin.sym} 260 -270 0 1 {name=l11 lab=SP}
C {lab_pin.sym} 260 -300 0 1 {name=l12 lab=AVSS}
T {17 uA/um: low Vgs at ss, so the tails keep 0.25 V} 290 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -300 0 0 {name=M2 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=l13 lab=DP}
C {lab_pin.sym} 460 -300 0 0 {name=l14 lab=GN}
C {lab_pin.sym} 500 -270 0 1 {name=l15 lab=SN}
C {lab_pin.sym} 500 -300 0 1 {name=l16 lab=AVSS}
T {matches M1} 530 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -300 0 0 {name=RDEG w=2e-6 l=0.9e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -330 0 0 {name=l17 lab=SP}
C {lab_pin.sym} 720 -270 0 0 {name=l18 lab=SN}
T {about 150 ohm: HD3 under 3 %, small source swing} 750 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 -300 0 0 {name=CDEG model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -330 0 0 {name=l19 lab=SP}
C {lab_pin.sym} 960 -270 0 0 {name=l20 lab=SN}
T {150 fF: lifts 5 GHz gain} 990 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=RLP w=2e-6 l=1.0e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 0 {name=l21 lab=AVDD}
C {lab_pin.sym} 1200 -270 0 0 {name=l22 lab=DP}
T {about 165 ohm: 0.33 V drop keeps the pair out of triode} 1230 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 -300 0 0 {name=RLN w=2e-6 l=1.0e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -330 0 0 {name=l23 lab=AVDD}
C {lab_pin.sym} 1440 -270 0 0 {name=l24 lab=DN}
T {matches RLP} 1470 -260 0 0 0.2 0.2 {}
T {tails and output coupling} 200 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -40 0 0 {name=MT1 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -70 0 1 {name=l25 lab=SP}
C {lab_pin.sym} 220 -40 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 260 -10 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 260 -40 0 1 {name=l28 lab=AVSS}
T {2.3 mA at tt, from VBN} 290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -40 0 0 {name=MT2 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -70 0 1 {name=l29 lab=SN}
C {lab_pin.sym} 460 -40 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 500 -10 0 1 {name=l31 lab=AVSS}
C {lab_pin.sym} 500 -40 0 1 {name=l32 lab=AVSS}
T {2.3 mA} 530 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 -40 0 0 {name=COP model=cap_cmim w=34e-6 l=34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l33 lab=DP}
C {lab_pin.sym} 720 -10 0 0 {name=l34 lab=OUT_P}
T {1.8 pF into the filter node} 750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 -40 0 0 {name=CON model=cap_cmim w=34e-6 l=34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -70 0 0 {name=l35 lab=DN}
C {lab_pin.sym} 960 -10 0 0 {name=l36 lab=OUT_N}
T {1.8 pF} 990 0 0 0 0.2 0.2 {}
