v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen.sch  tail reference, detector bias copy, filtered gate bias} -40 -1200 0 0 0.4 0.4 {}
T {ports} -40 -1140 0 0 0.3 0.3 {}
C {iopin.sym} 0 -1100 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} 0 -1080 0 0 {name=p2 lab=VREF}
C {ipin.sym} 0 -1060 0 0 {name=p3 lab=DET_EN}
C {opin.sym} 0 -1040 0 0 {name=p4 lab=VBN}
C {opin.sym} 0 -1020 0 0 {name=p5 lab=VBN_DET}
C {opin.sym} 0 -1000 0 0 {name=p6 lab=VB_PPF}
C {opin.sym} 0 -980 0 0 {name=p7 lab=VG}
C {iopin.sym} 0 -960 0 0 {name=p8 lab=AVDD}
C {iopin.sym} 0 -940 0 0 {name=p9 lab=AVSS}
T {tail reference} 200 -1140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -1040 0 0 {name=MREF l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -1070 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 220 -1040 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 260 -1010 0 1 {name=l3 lab=AVSS}
C {lab_pin.sym} 260 -1040 0 1 {name=l4 lab=AVSS}
T {every CML tail is L=1u, W scaled from this 50 uA device} 290 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -1040 0 0 {name=RVBN w=4e-6 l=0.5e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -1070 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 480 -1010 0 0 {name=l6 lab=VBN}
T {50 ohm link, so IBIAS and VBN stay separate pins} 510 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 -1040 0 0 {name=CREF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -1070 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 720 -1010 0 0 {name=l8 lab=AVSS}
T {1 pF on the drain} 750 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 -1040 0 0 {name=CVBN1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -1070 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 960 -1010 0 0 {name=l10 lab=AVSS}
T {four 2.4 pF on VBN: the tail drains couple ripple into the shared gate line} 990 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -1040 0 0 {name=CVBN2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -1070 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 1200 -1010 0 0 {name=l12 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 1440 -1040 0 0 {name=CVBN3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -1070 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 1440 -1010 0 0 {name=l14 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 1680 -1040 0 0 {name=CVBN4 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -1070 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 1680 -1010 0 0 {name=l16 lab=AVSS}
T {detector bias copy, off when DET_EN is low} 200 -900 0 0 0.3 0.3 {}
T {VBN only drives the gate of MCPY, so switching the detector moves no charge on it} 200 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -780 0 0 {name=MCPY l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -810 0 1 {name=l17 lab=PD}
C {lab_pin.sym} 220 -780 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 260 -750 0 1 {name=l19 lab=AVSS}
C {lab_pin.sym} 260 -780 0 1 {name=l20 lab=AVSS}
T {copy of MREF, 50 uA, always on} 290 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -780 0 0 {name=MPD l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -810 0 1 {name=l21 lab=PD}
C {lab_pin.sym} 460 -780 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 500 -750 0 1 {name=l23 lab=AVDD}
C {lab_pin.sym} 500 -780 0 1 {name=l24 lab=AVDD}
T {pmos diode} 530 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -780 0 0 {name=MPM l=1u w=8.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -810 0 1 {name=l25 lab=PM}
C {lab_pin.sym} 700 -780 0 0 {name=l26 lab=PD}
C {lab_pin.sym} 740 -750 0 1 {name=l27 lab=AVDD}
C {lab_pin.sym} 740 -780 0 1 {name=l28 lab=AVDD}
T {6 % above 1:1 for the copy NMOS, which sits at a lower drain voltage than MREF} 770 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -780 0 0 {name=MSWP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -810 0 1 {name=l29 lab=VBN_DET}
C {lab_pin.sym} 940 -780 0 0 {name=l30 lab=DET_ENN}
C {lab_pin.sym} 980 -750 0 1 {name=l31 lab=PM}
C {lab_pin.sym} 980 -780 0 1 {name=l32 lab=AVDD}
T {series switch in the mirror drain} 1010 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -780 0 0 {name=MDD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -810 0 1 {name=l33 lab=VBN_DET}
C {lab_pin.sym} 1180 -780 0 0 {name=l34 lab=VBN_DET}
C {lab_pin.sym} 1220 -750 0 1 {name=l35 lab=AVSS}
C {lab_pin.sym} 1220 -780 0 1 {name=l36 lab=AVSS}
T {detector diode, matches MREF} 1250 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -780 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -810 0 1 {name=l37 lab=VBN_DET}
C {lab_pin.sym} 1420 -780 0 0 {name=l38 lab=DET_ENN}
C {lab_pin.sym} 1460 -750 0 1 {name=l39 lab=AVSS}
C {lab_pin.sym} 1460 -780 0 1 {name=l40 lab=AVSS}
T {holds the detector tails off} 1490 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -620 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -650 0 1 {name=l41 lab=DET_ENN}
C {lab_pin.sym} 220 -620 0 0 {name=l42 lab=DET_EN}
C {lab_pin.sym} 260 -590 0 1 {name=l43 lab=AVDD}
C {lab_pin.sym} 260 -620 0 1 {name=l44 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -620 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -650 0 1 {name=l45 lab=DET_ENN}
C {lab_pin.sym} 460 -620 0 0 {name=l46 lab=DET_EN}
C {lab_pin.sym} 500 -590 0 1 {name=l47 lab=AVSS}
C {lab_pin.sym} 500 -620 0 1 {name=l48 lab=AVSS}
T {inverter on AVDD; DET_EN comes from DVDD} 530 -580 0 0 0.2 0.2 {}
T {VB_PPF, a quarter of VREF from four equal rppd} 200 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 240 -400 0 0 {name=RD0 w=0.5e-6 l=19.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -430 0 0 {name=l49 lab=VREF}
C {lab_pin.sym} 240 -370 0 0 {name=l50 lab=VD3}
T {10 kohm each, equal units for an exact ratio} 270 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 -400 0 0 {name=RD1 w=0.5e-6 l=19.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -430 0 0 {name=l51 lab=VD3}
C {lab_pin.sym} 360 -370 0 0 {name=l52 lab=VD2}
C {sg13g2_pr/rppd.sym} 480 -400 0 0 {name=RD2 w=0.5e-6 l=19.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -430 0 0 {name=l53 lab=VD2}
C {lab_pin.sym} 480 -370 0 0 {name=l54 lab=VB_PPF}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=RD3 w=0.5e-6 l=19.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l55 lab=VB_PPF}
C {lab_pin.sym} 600 -370 0 0 {name=l56 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 840 -400 0 0 {name=CPPF1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -430 0 0 {name=l57 lab=VB_PPF}
C {lab_pin.sym} 840 -370 0 0 {name=l58 lab=AVSS}
T {two 2.4 pF: AC ground for the undriven filter inputs} 870 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -400 0 0 {name=CPPF2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -430 0 0 {name=l59 lab=VB_PPF}
C {lab_pin.sym} 1080 -370 0 0 {name=l60 lab=AVSS}
T {gate bias of lo_inbuf and lim_buf: 0.4 AVDD + 0.6 VREF, less a pull-down at ff} 200 -260 0 0 0.3 0.3 {}
T {Three units to AVDD and two to VREF. A pure ratio of AVDD high enough for the tails at ss, -40 C and 1.08 V puts the pairs in triode at ff and 1.32 V.} 200 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 -140 0 0 {name=RG0 w=0.5e-6 l=16e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -170 0 0 {name=l61 lab=AVDD}
C {lab_pin.sym} 240 -110 0 0 {name=l62 lab=VG4}
T {8.3 kohm each, 10 kohm seen from VG} 270 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 -140 0 0 {name=RG1 w=0.5e-6 l=16e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -170 0 0 {name=l63 lab=VG4}
C {lab_pin.sym} 360 -110 0 0 {name=l64 lab=VG3}
C {sg13g2_pr/rppd.sym} 480 -140 0 0 {name=RG2 w=0.5e-6 l=16e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -170 0 0 {name=l65 lab=VG3}
C {lab_pin.sym} 480 -110 0 0 {name=l66 lab=VG}
C {sg13g2_pr/rppd.sym} 600 -140 0 0 {name=RG3 w=0.5e-6 l=16e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -170 0 0 {name=l67 lab=VG}
C {lab_pin.sym} 600 -110 0 0 {name=l68 lab=VG1}
C {sg13g2_pr/rppd.sym} 720 -140 0 0 {name=RG4 w=0.5e-6 l=16e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -170 0 0 {name=l69 lab=VG1}
C {lab_pin.sym} 720 -110 0 0 {name=l70 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -140 0 0 {name=MVGT l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -170 0 1 {name=l71 lab=VG}
C {lab_pin.sym} 820 -140 0 0 {name=l72 lab=VD2}
C {lab_pin.sym} 860 -110 0 1 {name=l73 lab=AVSS}
C {lab_pin.sym} 860 -140 0 1 {name=l74 lab=AVSS}
T {pulls VG down where the pairs need less gate-source voltage (ff, hot)} 890 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -140 0 0 {name=CVG1 model=cap_cmim w=48e-6 l=48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -170 0 0 {name=l75 lab=VG}
C {lab_pin.sym} 1080 -110 0 0 {name=l76 lab=AVSS}
T {two 3.4 pF: 68 ns with 10 kohm keeps the ripple off VG} 1110 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 -140 0 0 {name=CVG2 model=cap_cmim w=48e-6 l=48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 0 {name=l77 lab=VG}
C {lab_pin.sym} 1320 -110 0 0 {name=l78 lab=AVSS}
