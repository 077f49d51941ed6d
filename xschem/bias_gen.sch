v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen.sch  CML tail reference, replica gate bias, detector copy} -40 -1500 0 0 0.4 0.4 {}
T {ports} -40 -1440 0 0 0.3 0.3 {}
C {iopin.sym} 0 -1400 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} 0 -1380 0 0 {name=p2 lab=VREF}
C {ipin.sym} 0 -1360 0 0 {name=p3 lab=DET_EN}
C {opin.sym} 0 -1340 0 0 {name=p4 lab=VBN}
C {opin.sym} 0 -1320 0 0 {name=p5 lab=VBN_DET}
C {opin.sym} 0 -1300 0 0 {name=p6 lab=VB_PPF}
C {opin.sym} 0 -1280 0 0 {name=p7 lab=VG}
C {iopin.sym} 0 -1260 0 0 {name=p8 lab=AVDD}
C {iopin.sym} 0 -1240 0 0 {name=p9 lab=AVSS}
T {CML tail reference} 200 -1440 0 0 0.3 0.3 {}
T {The tail current is (VD3 - VGS of MFOL) / RREF, mirrored from an rppd of the loads' kind, so I times R_load follows no resistor corner. The VGS falls with temperature and is larger at ss, so the tails rise by 9 to 14 % from -40 to 85 C and run lowest at ss and -40 C.} 200 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -1320 0 0 {name=MFOL l=1.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -1350 0 1 {name=l1 lab=PREF}
C {lab_pin.sym} 220 -1320 0 0 {name=l2 lab=VD3}
C {lab_pin.sym} 260 -1290 0 1 {name=l3 lab=VR}
C {lab_pin.sym} 260 -1320 0 1 {name=l4 lab=AVSS}
T {weak inversion: its VGS sets the slope} 290 -1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -1320 0 0 {name=RREF w=0.5e-6 l=86.5e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -1350 0 0 {name=l5 lab=VR}
C {lab_pin.sym} 480 -1290 0 0 {name=l6 lab=AVSS}
T {44 kohm: 9.5 uA at tt} 510 -1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -1320 0 0 {name=MPREF l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -1350 0 1 {name=l7 lab=AVDD}
C {lab_pin.sym} 700 -1320 0 0 {name=l8 lab=PREF}
C {lab_pin.sym} 740 -1290 0 1 {name=l9 lab=PREF}
C {lab_pin.sym} 740 -1320 0 1 {name=l10 lab=AVDD}
T {low density, so MPGB needs little headroom} 770 -1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -1320 0 0 {name=MPTAIL l=1u w=600u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -1350 0 1 {name=l11 lab=AVDD}
C {lab_pin.sym} 940 -1320 0 0 {name=l12 lab=PREF}
C {lab_pin.sym} 980 -1290 0 1 {name=l13 lab=VBM}
C {lab_pin.sym} 980 -1320 0 1 {name=l14 lab=AVDD}
T {30 times MPREF: 0.29 mA at tt} 1010 -1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1320 0 0 {name=MTCAS l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1350 0 1 {name=l15 lab=VBM}
C {lab_pin.sym} 1180 -1320 0 0 {name=l16 lab=VG}
C {lab_pin.sym} 1220 -1290 0 1 {name=l17 lab=VX}
C {lab_pin.sym} 1220 -1320 0 1 {name=l18 lab=AVSS}
T {pair replica: holds MTAIL at the tails' drain voltage} 1250 -1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -1320 0 0 {name=MTAIL l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -1350 0 1 {name=l19 lab=VX}
C {lab_pin.sym} 1420 -1320 0 0 {name=l20 lab=VBM}
C {lab_pin.sym} 1460 -1290 0 1 {name=l21 lab=AVSS}
C {lab_pin.sym} 1460 -1320 0 1 {name=l22 lab=AVSS}
T {every CML tail is L=1u and about 28 uA/um; 10 um matches their fingers} 1490 -1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 -1320 0 0 {name=RVBN w=0.5e-6 l=19.4e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -1350 0 0 {name=l23 lab=VBM}
C {lab_pin.sym} 1680 -1290 0 0 {name=l24 lab=VBN}
T {10 kohm} 1710 -1280 0 0 0.2 0.2 {}
T {MTCAS keeps MTAIL at the tails' own drain voltage, near their triode edge, and a 10 um finger avoids the narrow-width shift of a small master. Both would otherwise take half of the temperature slope off the tails.} 200 -1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 -1160 0 0 {name=CVBN1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -1190 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} 240 -1130 0 0 {name=l26 lab=AVSS}
T {four 2.4 pF: 96 ns with RVBN; the tail drains couple ripple into VBN} 270 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -1160 0 0 {name=CVBN2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -1190 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} 480 -1130 0 0 {name=l28 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 720 -1160 0 0 {name=CVBN3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -1190 0 0 {name=l29 lab=VBN}
C {lab_pin.sym} 720 -1130 0 0 {name=l30 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 960 -1160 0 0 {name=CVBN4 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -1190 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} 960 -1130 0 0 {name=l32 lab=AVSS}
T {gate bias of lo_inbuf and lim_buf: a pair replica on VT} 200 -1020 0 0 0.3 0.3 {}
T {VG is the VGS of a pair device at two thirds of the pairs' current density plus VT, so the tails keep their drain voltage as the pairs' VGS moves with process and temperature. MVTS draws 1.75 times the replica current out of VT, so VT falls where the tails carry most current (ff, 85 C) and the pairs need the headroom. Its current is copied from PREF, not from VBN, because a path from VBN back into VG let the bias power up into a wrong state. At ss, -40 C and 1.08 V MPGB runs short of headroom and VG settles about 40 mV under AVDD, so RVG and CVG filter it.} 200 -990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -880 0 0 {name=MPGB l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -910 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} 220 -880 0 0 {name=l34 lab=PREF}
C {lab_pin.sym} 260 -850 0 1 {name=l35 lab=VGR}
C {lab_pin.sym} 260 -880 0 1 {name=l36 lab=AVDD}
T {matches MPREF} 290 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -880 0 0 {name=MREP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -910 0 1 {name=l37 lab=VGR}
C {lab_pin.sym} 460 -880 0 0 {name=l38 lab=VGR}
C {lab_pin.sym} 500 -850 0 1 {name=l39 lab=VT}
C {lab_pin.sym} 500 -880 0 1 {name=l40 lab=AVSS}
T {replica of a pair device, 18 uA/um at tt} 530 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -880 0 0 {name=RVTA w=0.5e-6 l=61.4e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -910 0 0 {name=l41 lab=VREF}
C {lab_pin.sym} 720 -850 0 0 {name=l42 lab=VT}
T {31.3 kohm} 750 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 -880 0 0 {name=RVTB w=0.5e-6 l=56.6e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -910 0 0 {name=l43 lab=VT}
C {lab_pin.sym} 960 -850 0 0 {name=l44 lab=AVSS}
T {28.8 kohm: 0.48 VREF behind 15 kohm} 990 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -880 0 0 {name=MVTS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -910 0 1 {name=l45 lab=VT}
C {lab_pin.sym} 1180 -880 0 0 {name=l46 lab=VSK}
C {lab_pin.sym} 1220 -850 0 1 {name=l47 lab=AVSS}
C {lab_pin.sym} 1220 -880 0 1 {name=l48 lab=AVSS}
T {sinks MPSK's current} 1250 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -740 0 0 {name=MPSK l=1u w=35u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -770 0 1 {name=l49 lab=AVDD}
C {lab_pin.sym} 220 -740 0 0 {name=l50 lab=PREF}
C {lab_pin.sym} 260 -710 0 1 {name=l51 lab=VSK}
C {lab_pin.sym} 260 -740 0 1 {name=l52 lab=AVDD}
T {1.75 times MPREF} 290 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -740 0 0 {name=MNSK l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -770 0 1 {name=l53 lab=VSK}
C {lab_pin.sym} 460 -740 0 0 {name=l54 lab=VSK}
C {lab_pin.sym} 500 -710 0 1 {name=l55 lab=AVSS}
C {lab_pin.sym} 500 -740 0 1 {name=l56 lab=AVSS}
T {matches MVTS} 530 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 -880 0 0 {name=RVG w=0.5e-6 l=39.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -910 0 0 {name=l57 lab=VGR}
C {lab_pin.sym} 1440 -850 0 0 {name=l58 lab=VG}
T {20 kohm} 1470 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 -880 0 0 {name=CVG1 model=cap_cmim w=48e-6 l=48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -910 0 0 {name=l59 lab=VG}
C {lab_pin.sym} 1680 -850 0 0 {name=l60 lab=AVSS}
T {two 3.4 pF: 136 ns with RVG} 1710 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 -880 0 0 {name=CVG2 model=cap_cmim w=48e-6 l=48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -910 0 0 {name=l61 lab=VG}
C {lab_pin.sym} 1920 -850 0 0 {name=l62 lab=AVSS}
T {VB_PPF, a quarter of VREF from four equal rppd; VD3 biases MFOL} 200 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 240 -680 0 0 {name=RD0 w=0.5e-6 l=29.3e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -710 0 0 {name=l63 lab=VREF}
C {lab_pin.sym} 240 -650 0 0 {name=l64 lab=VD3}
T {15 kohm each, equal units for an exact ratio} 270 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 -680 0 0 {name=RD1 w=0.5e-6 l=29.3e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -710 0 0 {name=l65 lab=VD3}
C {lab_pin.sym} 360 -650 0 0 {name=l66 lab=VD2}
C {sg13g2_pr/rppd.sym} 480 -680 0 0 {name=RD2 w=0.5e-6 l=29.3e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -710 0 0 {name=l67 lab=VD2}
C {lab_pin.sym} 480 -650 0 0 {name=l68 lab=VB_PPF}
C {sg13g2_pr/rppd.sym} 600 -680 0 0 {name=RD3 w=0.5e-6 l=29.3e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -710 0 0 {name=l69 lab=VB_PPF}
C {lab_pin.sym} 600 -650 0 0 {name=l70 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 840 -680 0 0 {name=CPPF1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -710 0 0 {name=l71 lab=VB_PPF}
C {lab_pin.sym} 840 -650 0 0 {name=l72 lab=AVSS}
T {two 2.4 pF: AC ground for the undriven filter inputs} 870 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -680 0 0 {name=CPPF2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -710 0 0 {name=l73 lab=VB_PPF}
C {lab_pin.sym} 1080 -650 0 0 {name=l74 lab=AVSS}
T {detector bias from IBIAS, off when DET_EN is low} 200 -540 0 0 0.3 0.3 {}
T {VBI drives only MCPY and no CML tail, so switching the detector moves no CML bias} 200 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -420 0 0 {name=MREF l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -450 0 1 {name=l75 lab=IBIAS}
C {lab_pin.sym} 220 -420 0 0 {name=l76 lab=VBI}
C {lab_pin.sym} 260 -390 0 1 {name=l77 lab=AVSS}
C {lab_pin.sym} 260 -420 0 1 {name=l78 lab=AVSS}
T {IBIAS diode, 50 uA} 290 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -420 0 0 {name=RVBI w=4e-6 l=0.5e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -450 0 0 {name=l79 lab=IBIAS}
C {lab_pin.sym} 480 -390 0 0 {name=l80 lab=VBI}
T {50 ohm link, so IBIAS and VBI stay separate nets} 510 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 -420 0 0 {name=CREF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -450 0 0 {name=l81 lab=IBIAS}
C {lab_pin.sym} 720 -390 0 0 {name=l82 lab=AVSS}
T {1 pF on the drain} 750 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -420 0 0 {name=MCPY l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -450 0 1 {name=l83 lab=PD}
C {lab_pin.sym} 940 -420 0 0 {name=l84 lab=VBI}
C {lab_pin.sym} 980 -390 0 1 {name=l85 lab=AVSS}
C {lab_pin.sym} 980 -420 0 1 {name=l86 lab=AVSS}
T {copy of MREF, 50 uA, always on} 1010 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -420 0 0 {name=MPD l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -450 0 1 {name=l87 lab=AVDD}
C {lab_pin.sym} 1180 -420 0 0 {name=l88 lab=PD}
C {lab_pin.sym} 1220 -390 0 1 {name=l89 lab=PD}
C {lab_pin.sym} 1220 -420 0 1 {name=l90 lab=AVDD}
T {pmos diode, 8 um at L=1u: the density of MPM, so the mirror is 1:1 before its 6 %} 1250 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -260 0 0 {name=MPM l=1u w=8.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -290 0 1 {name=l91 lab=AVDD}
C {lab_pin.sym} 220 -260 0 0 {name=l92 lab=PD}
C {lab_pin.sym} 260 -230 0 1 {name=l93 lab=PM}
C {lab_pin.sym} 260 -260 0 1 {name=l94 lab=AVDD}
T {6 % above 1:1 for the copy NMOS, which sits at a lower drain voltage than MREF} 290 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -260 0 0 {name=MSWP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -290 0 1 {name=l95 lab=PM}
C {lab_pin.sym} 460 -260 0 0 {name=l96 lab=DET_ENN}
C {lab_pin.sym} 500 -230 0 1 {name=l97 lab=VBN_DET}
C {lab_pin.sym} 500 -260 0 1 {name=l98 lab=AVDD}
T {series switch in the mirror drain} 530 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -260 0 0 {name=MDD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -290 0 1 {name=l99 lab=VBN_DET}
C {lab_pin.sym} 700 -260 0 0 {name=l100 lab=VBN_DET}
C {lab_pin.sym} 740 -230 0 1 {name=l101 lab=AVSS}
C {lab_pin.sym} 740 -260 0 1 {name=l102 lab=AVSS}
T {detector diode, matches MREF} 770 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -260 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -290 0 1 {name=l103 lab=VBN_DET}
C {lab_pin.sym} 940 -260 0 0 {name=l104 lab=DET_ENN}
C {lab_pin.sym} 980 -230 0 1 {name=l105 lab=AVSS}
C {lab_pin.sym} 980 -260 0 1 {name=l106 lab=AVSS}
T {holds the detector tails off} 1010 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -260 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -290 0 1 {name=l107 lab=AVDD}
C {lab_pin.sym} 1180 -260 0 0 {name=l108 lab=DET_EN}
C {lab_pin.sym} 1220 -230 0 1 {name=l109 lab=DET_ENN}
C {lab_pin.sym} 1220 -260 0 1 {name=l110 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -260 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -290 0 1 {name=l111 lab=DET_ENN}
C {lab_pin.sym} 1420 -260 0 0 {name=l112 lab=DET_EN}
C {lab_pin.sym} 1460 -230 0 1 {name=l113 lab=AVSS}
C {lab_pin.sym} 1460 -260 0 1 {name=l114 lab=AVSS}
T {inverter on AVDD; DET_EN comes from DVDD} 1490 -220 0 0 0.2 0.2 {}
