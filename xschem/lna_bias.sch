v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA bias mirror and trim array} -400 -560 0 0 0.2 0.2 {}
T {Drawn by scripts/draw_lna_bias.py, which is the source of this sheet} -400 -520 0 0 0.2 0.2 {}
T {reference and feeds} -20 -200 0 0 0.2 0.2 {}
T {VB1 and VBUF replicas} 980 -440 0 0 0.2 0.2 {}
T {VG2 replica, VB3 filter, clamps} 1480 -440 0 0 0.2 0.2 {}
T {enable and trim inverters} 2480 -440 0 0 0.2 0.2 {}
T {group switches} -20 880 0 0 0.2 0.2 {}
T {trim units, 21 base, then 2, 4 and 8} -20 1280 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=T2}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=T1}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=T0}
C {opin.sym} -400 -200 0 0 {name=p6 lab=VB1}
C {opin.sym} -400 -160 0 0 {name=p7 lab=VG2}
C {opin.sym} -400 -120 0 0 {name=p8 lab=VB3}
C {opin.sym} -400 -80 0 0 {name=p9 lab=VBUF}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF l=1u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IREF diode, long l} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MFEED l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=PBIAS}
C {lab_pin.sym} 270 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 230 0 0 0 {name=l7 lab=IREF}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=VSS}
T {feeds PBIAS, 40 uA} 230 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MFEEDTRIM l=1u w=14.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=PTRIM}
C {lab_pin.sym} 520 30 0 1 {name=l10 lab=ENABLESOURCE}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=IREF}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
T {feeds PTRIM, 50 uA} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MENABLE l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l13 lab=ENABLESOURCE}
C {lab_pin.sym} 520 230 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 520 200 0 1 {name=l16 lab=VSS}
T {wide, 6 mV drop} 480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=MPDIODE l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 270 -270 0 1 {name=l18 lab=PBIAS}
C {lab_pin.sym} 230 -300 0 0 {name=l19 lab=PBIAS}
C {lab_pin.sym} 270 -300 0 1 {name=l20 lab=VDD}
T {unit fingers, 40 uA} 230 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MPTRIMDIODE l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 520 -270 0 1 {name=l22 lab=PTRIM}
C {lab_pin.sym} 480 -300 0 0 {name=l23 lab=PTRIM}
C {lab_pin.sym} 520 -300 0 1 {name=l24 lab=VDD}
T {unit fingers, 50 uA} 480 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -300 0 0 {name=MTRIMOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 770 -270 0 1 {name=l26 lab=PTRIM}
C {lab_pin.sym} 730 -300 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 770 -300 0 1 {name=l28 lab=VDD}
T {minimum, static} 730 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 -500 0 0 {name=CPBIAS model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 250 -530 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 250 -470 0 1 {name=l30 lab=PBIAS}
T {0.6 pF to VDD} 230 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -500 0 0 {name=CPTRIM model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -530 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 500 -470 0 1 {name=l32 lab=PTRIM}
T {0.6 pF to VDD} 480 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MSOURCEB1 l=1u w=94u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 -270 0 1 {name=l34 lab=VB1}
C {lab_pin.sym} 980 -300 0 0 {name=l35 lab=PBIAS}
C {lab_pin.sym} 1020 -300 0 1 {name=l36 lab=VDD}
T {trimmed for 5.5 mA in M1} 980 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MREPLICAB1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l37 lab=VB1}
C {lab_pin.sym} 1020 30 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l39 lab=VB1}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=VSS}
T {half an M1 finger, about 1:50} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CB1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l41 lab=VB1}
C {lab_pin.sym} 1000 230 0 1 {name=l42 lab=VSS}
T {1 pF} 980 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -300 0 0 {name=MSOURCEBUF l=1u w=42.5u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -330 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1270 -270 0 1 {name=l44 lab=VBUF}
C {lab_pin.sym} 1230 -300 0 0 {name=l45 lab=PBIAS}
C {lab_pin.sym} 1270 -300 0 1 {name=l46 lab=VDD}
T {trimmed for 7 mA in M5} 1230 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=MREPLICABUF l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l47 lab=VBUF}
C {lab_pin.sym} 1270 30 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1230 0 0 0 {name=l49 lab=VBUF}
C {lab_pin.sym} 1270 0 0 1 {name=l50 lab=VSS}
T {one M5 finger, 1:128} 1230 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 200 0 0 {name=CBUF model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 170 0 1 {name=l51 lab=VBUF}
C {lab_pin.sym} 1250 230 0 1 {name=l52 lab=VSS}
T {1 pF} 1230 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MG2R l=0.26u w=6.92u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l53 lab=VG2}
C {lab_pin.sym} 1520 30 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l55 lab=VG2}
C {lab_pin.sym} 1520 0 0 1 {name=l56 lab=VSS}
T {M2 replica 1:2, 1.8 um2} 1480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=CG2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l57 lab=VG2}
C {lab_pin.sym} 1500 230 0 1 {name=l58 lab=VSS}
T {0.6 pF} 1480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=MCLAMPG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l59 lab=VG2}
C {lab_pin.sym} 1770 30 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1730 0 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} 1770 0 0 1 {name=l62 lab=VSS}
T {minimum, static} 1730 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -300 0 0 {name=RB3 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -330 0 1 {name=l63 lab=VG2}
C {lab_pin.sym} 2000 -270 0 1 {name=l64 lab=VB3}
T {21 kohm} 1980 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CB3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l65 lab=VB3}
C {lab_pin.sym} 2000 30 0 1 {name=l66 lab=VSS}
T {1 pF, 8 MHz pole} 1980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 0 0 0 {name=MCLAMPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 1 {name=l67 lab=VB3}
C {lab_pin.sym} 2270 30 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 2230 0 0 0 {name=l69 lab=ENB}
C {lab_pin.sym} 2270 0 0 1 {name=l70 lab=VSS}
T {minimum, static} 2230 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=MINVENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2520 -270 0 1 {name=l72 lab=ENB}
C {lab_pin.sym} 2480 -300 0 0 {name=l73 lab=EN}
C {lab_pin.sym} 2520 -300 0 1 {name=l74 lab=VDD}
T {static inverter} 2480 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MINVENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l75 lab=ENB}
C {lab_pin.sym} 2520 30 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 2480 0 0 0 {name=l77 lab=EN}
C {lab_pin.sym} 2520 0 0 1 {name=l78 lab=VSS}
T {static inverter} 2480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -300 0 0 {name=MINVT0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 -330 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2770 -270 0 1 {name=l80 lab=T0B}
C {lab_pin.sym} 2730 -300 0 0 {name=l81 lab=T0}
C {lab_pin.sym} 2770 -300 0 1 {name=l82 lab=VDD}
T {static inverter} 2730 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 0 0 0 {name=MINVT0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 -30 0 1 {name=l83 lab=T0B}
C {lab_pin.sym} 2770 30 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2730 0 0 0 {name=l85 lab=T0}
C {lab_pin.sym} 2770 0 0 1 {name=l86 lab=VSS}
T {static inverter} 2730 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MINVT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 3020 -270 0 1 {name=l88 lab=T1B}
C {lab_pin.sym} 2980 -300 0 0 {name=l89 lab=T1}
C {lab_pin.sym} 3020 -300 0 1 {name=l90 lab=VDD}
T {static inverter} 2980 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MINVT1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l91 lab=T1B}
C {lab_pin.sym} 3020 30 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2980 0 0 0 {name=l93 lab=T1}
C {lab_pin.sym} 3020 0 0 1 {name=l94 lab=VSS}
T {static inverter} 2980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -300 0 0 {name=MINVT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 -330 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 3270 -270 0 1 {name=l96 lab=T2B}
C {lab_pin.sym} 3230 -300 0 0 {name=l97 lab=T2}
C {lab_pin.sym} 3270 -300 0 1 {name=l98 lab=VDD}
T {static inverter} 3230 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 0 0 0 {name=MINVT2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 -30 0 1 {name=l99 lab=T2B}
C {lab_pin.sym} 3270 30 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 3230 0 0 0 {name=l101 lab=T2}
C {lab_pin.sym} 3270 0 0 1 {name=l102 lab=VSS}
T {static inverter} 3230 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MSWITCHBASE l=0.13u w=42u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l103 lab=BASE}
C {lab_pin.sym} 20 1030 0 1 {name=l104 lab=VG2}
C {lab_pin.sym} -20 1000 0 0 {name=l105 lab=ENB}
C {lab_pin.sym} 20 1000 0 1 {name=l106 lab=VDD}
T {2u per unit, equal drop} -20 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1000 0 0 {name=MSWITCH0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 970 0 1 {name=l107 lab=GROUP0}
C {lab_pin.sym} 270 1030 0 1 {name=l108 lab=VG2}
C {lab_pin.sym} 230 1000 0 0 {name=l109 lab=T0B}
C {lab_pin.sym} 270 1000 0 1 {name=l110 lab=VDD}
T {2u per unit, equal drop} 230 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MSWITCH1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l111 lab=GROUP1}
C {lab_pin.sym} 520 1030 0 1 {name=l112 lab=VG2}
C {lab_pin.sym} 480 1000 0 0 {name=l113 lab=T1B}
C {lab_pin.sym} 520 1000 0 1 {name=l114 lab=VDD}
T {2u per unit, equal drop} 480 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1000 0 0 {name=MSWITCH2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 970 0 1 {name=l115 lab=GROUP2}
C {lab_pin.sym} 770 1030 0 1 {name=l116 lab=VG2}
C {lab_pin.sym} 730 1000 0 0 {name=l117 lab=T2B}
C {lab_pin.sym} 770 1000 0 1 {name=l118 lab=VDD}
T {2u per unit, equal drop} 730 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MTRIM01 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 20 1430 0 1 {name=l120 lab=BASE}
C {lab_pin.sym} -20 1400 0 0 {name=l121 lab=PTRIM}
C {lab_pin.sym} 20 1400 0 1 {name=l122 lab=VDD}
T {unit, 12.5 uA} -20 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1400 0 0 {name=MTRIM02 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1370 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 270 1430 0 1 {name=l124 lab=BASE}
C {lab_pin.sym} 230 1400 0 0 {name=l125 lab=PTRIM}
C {lab_pin.sym} 270 1400 0 1 {name=l126 lab=VDD}
T {unit, 12.5 uA} 230 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1400 0 0 {name=MTRIM03 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 520 1430 0 1 {name=l128 lab=BASE}
C {lab_pin.sym} 480 1400 0 0 {name=l129 lab=PTRIM}
C {lab_pin.sym} 520 1400 0 1 {name=l130 lab=VDD}
T {unit, 12.5 uA} 480 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1400 0 0 {name=MTRIM04 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1370 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 770 1430 0 1 {name=l132 lab=BASE}
C {lab_pin.sym} 730 1400 0 0 {name=l133 lab=PTRIM}
C {lab_pin.sym} 770 1400 0 1 {name=l134 lab=VDD}
T {unit, 12.5 uA} 730 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MTRIM05 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1020 1430 0 1 {name=l136 lab=BASE}
C {lab_pin.sym} 980 1400 0 0 {name=l137 lab=PTRIM}
C {lab_pin.sym} 1020 1400 0 1 {name=l138 lab=VDD}
T {unit, 12.5 uA} 980 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1400 0 0 {name=MTRIM06 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1370 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1270 1430 0 1 {name=l140 lab=BASE}
C {lab_pin.sym} 1230 1400 0 0 {name=l141 lab=PTRIM}
C {lab_pin.sym} 1270 1400 0 1 {name=l142 lab=VDD}
T {unit, 12.5 uA} 1230 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=MTRIM07 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1520 1430 0 1 {name=l144 lab=BASE}
C {lab_pin.sym} 1480 1400 0 0 {name=l145 lab=PTRIM}
C {lab_pin.sym} 1520 1400 0 1 {name=l146 lab=VDD}
T {unit, 12.5 uA} 1480 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1400 0 0 {name=MTRIM08 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1370 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1770 1430 0 1 {name=l148 lab=BASE}
C {lab_pin.sym} 1730 1400 0 0 {name=l149 lab=PTRIM}
C {lab_pin.sym} 1770 1400 0 1 {name=l150 lab=VDD}
T {unit, 12.5 uA} 1730 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MTRIM09 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 2020 1430 0 1 {name=l152 lab=BASE}
C {lab_pin.sym} 1980 1400 0 0 {name=l153 lab=PTRIM}
C {lab_pin.sym} 2020 1400 0 1 {name=l154 lab=VDD}
T {unit, 12.5 uA} 1980 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1400 0 0 {name=MTRIM10 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 1370 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 2270 1430 0 1 {name=l156 lab=BASE}
C {lab_pin.sym} 2230 1400 0 0 {name=l157 lab=PTRIM}
C {lab_pin.sym} 2270 1400 0 1 {name=l158 lab=VDD}
T {unit, 12.5 uA} 2230 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1400 0 0 {name=MTRIM11 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1370 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 2520 1430 0 1 {name=l160 lab=BASE}
C {lab_pin.sym} 2480 1400 0 0 {name=l161 lab=PTRIM}
C {lab_pin.sym} 2520 1400 0 1 {name=l162 lab=VDD}
T {unit, 12.5 uA} 2480 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 1400 0 0 {name=MTRIM12 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 1370 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 2770 1430 0 1 {name=l164 lab=BASE}
C {lab_pin.sym} 2730 1400 0 0 {name=l165 lab=PTRIM}
C {lab_pin.sym} 2770 1400 0 1 {name=l166 lab=VDD}
T {unit, 12.5 uA} 2730 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MTRIM13 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 20 1730 0 1 {name=l168 lab=BASE}
C {lab_pin.sym} -20 1700 0 0 {name=l169 lab=PTRIM}
C {lab_pin.sym} 20 1700 0 1 {name=l170 lab=VDD}
T {unit, 12.5 uA} -20 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1700 0 0 {name=MTRIM14 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1670 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 270 1730 0 1 {name=l172 lab=BASE}
C {lab_pin.sym} 230 1700 0 0 {name=l173 lab=PTRIM}
C {lab_pin.sym} 270 1700 0 1 {name=l174 lab=VDD}
T {unit, 12.5 uA} 230 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1700 0 0 {name=MTRIM15 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1670 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 520 1730 0 1 {name=l176 lab=BASE}
C {lab_pin.sym} 480 1700 0 0 {name=l177 lab=PTRIM}
C {lab_pin.sym} 520 1700 0 1 {name=l178 lab=VDD}
T {unit, 12.5 uA} 480 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1700 0 0 {name=MTRIM16 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1670 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 770 1730 0 1 {name=l180 lab=BASE}
C {lab_pin.sym} 730 1700 0 0 {name=l181 lab=PTRIM}
C {lab_pin.sym} 770 1700 0 1 {name=l182 lab=VDD}
T {unit, 12.5 uA} 730 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1700 0 0 {name=MTRIM17 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 1020 1730 0 1 {name=l184 lab=BASE}
C {lab_pin.sym} 980 1700 0 0 {name=l185 lab=PTRIM}
C {lab_pin.sym} 1020 1700 0 1 {name=l186 lab=VDD}
T {unit, 12.5 uA} 980 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1700 0 0 {name=MTRIM18 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1670 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1270 1730 0 1 {name=l188 lab=BASE}
C {lab_pin.sym} 1230 1700 0 0 {name=l189 lab=PTRIM}
C {lab_pin.sym} 1270 1700 0 1 {name=l190 lab=VDD}
T {unit, 12.5 uA} 1230 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1700 0 0 {name=MTRIM19 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 1520 1730 0 1 {name=l192 lab=BASE}
C {lab_pin.sym} 1480 1700 0 0 {name=l193 lab=PTRIM}
C {lab_pin.sym} 1520 1700 0 1 {name=l194 lab=VDD}
T {unit, 12.5 uA} 1480 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1700 0 0 {name=MTRIM20 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1670 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 1770 1730 0 1 {name=l196 lab=BASE}
C {lab_pin.sym} 1730 1700 0 0 {name=l197 lab=PTRIM}
C {lab_pin.sym} 1770 1700 0 1 {name=l198 lab=VDD}
T {unit, 12.5 uA} 1730 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1700 0 0 {name=MTRIM21 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1670 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 2020 1730 0 1 {name=l200 lab=BASE}
C {lab_pin.sym} 1980 1700 0 0 {name=l201 lab=PTRIM}
C {lab_pin.sym} 2020 1700 0 1 {name=l202 lab=VDD}
T {unit, 12.5 uA} 1980 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1700 0 0 {name=MTRIM22 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 1670 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 2270 1730 0 1 {name=l204 lab=GROUP0}
C {lab_pin.sym} 2230 1700 0 0 {name=l205 lab=PTRIM}
C {lab_pin.sym} 2270 1700 0 1 {name=l206 lab=VDD}
T {unit, 12.5 uA} 2230 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1700 0 0 {name=MTRIM23 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1670 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 2520 1730 0 1 {name=l208 lab=GROUP0}
C {lab_pin.sym} 2480 1700 0 0 {name=l209 lab=PTRIM}
C {lab_pin.sym} 2520 1700 0 1 {name=l210 lab=VDD}
T {unit, 12.5 uA} 2480 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 1700 0 0 {name=MTRIM24 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 1670 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 2770 1730 0 1 {name=l212 lab=GROUP1}
C {lab_pin.sym} 2730 1700 0 0 {name=l213 lab=PTRIM}
C {lab_pin.sym} 2770 1700 0 1 {name=l214 lab=VDD}
T {unit, 12.5 uA} 2730 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MTRIM25 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 20 2030 0 1 {name=l216 lab=GROUP1}
C {lab_pin.sym} -20 2000 0 0 {name=l217 lab=PTRIM}
C {lab_pin.sym} 20 2000 0 1 {name=l218 lab=VDD}
T {unit, 12.5 uA} -20 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2000 0 0 {name=MTRIM26 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1970 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 270 2030 0 1 {name=l220 lab=GROUP1}
C {lab_pin.sym} 230 2000 0 0 {name=l221 lab=PTRIM}
C {lab_pin.sym} 270 2000 0 1 {name=l222 lab=VDD}
T {unit, 12.5 uA} 230 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2000 0 0 {name=MTRIM27 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 520 2030 0 1 {name=l224 lab=GROUP1}
C {lab_pin.sym} 480 2000 0 0 {name=l225 lab=PTRIM}
C {lab_pin.sym} 520 2000 0 1 {name=l226 lab=VDD}
T {unit, 12.5 uA} 480 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 2000 0 0 {name=MTRIM28 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1970 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 770 2030 0 1 {name=l228 lab=GROUP2}
C {lab_pin.sym} 730 2000 0 0 {name=l229 lab=PTRIM}
C {lab_pin.sym} 770 2000 0 1 {name=l230 lab=VDD}
T {unit, 12.5 uA} 730 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=MTRIM29 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 1020 2030 0 1 {name=l232 lab=GROUP2}
C {lab_pin.sym} 980 2000 0 0 {name=l233 lab=PTRIM}
C {lab_pin.sym} 1020 2000 0 1 {name=l234 lab=VDD}
T {unit, 12.5 uA} 980 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 2000 0 0 {name=MTRIM30 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1970 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 1270 2030 0 1 {name=l236 lab=GROUP2}
C {lab_pin.sym} 1230 2000 0 0 {name=l237 lab=PTRIM}
C {lab_pin.sym} 1270 2000 0 1 {name=l238 lab=VDD}
T {unit, 12.5 uA} 1230 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2000 0 0 {name=MTRIM31 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 1520 2030 0 1 {name=l240 lab=GROUP2}
C {lab_pin.sym} 1480 2000 0 0 {name=l241 lab=PTRIM}
C {lab_pin.sym} 1520 2000 0 1 {name=l242 lab=VDD}
T {unit, 12.5 uA} 1480 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 2000 0 0 {name=MTRIM32 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1970 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 1770 2030 0 1 {name=l244 lab=GROUP2}
C {lab_pin.sym} 1730 2000 0 0 {name=l245 lab=PTRIM}
C {lab_pin.sym} 1770 2000 0 1 {name=l246 lab=VDD}
T {unit, 12.5 uA} 1730 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=MTRIM33 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 2020 2030 0 1 {name=l248 lab=GROUP2}
C {lab_pin.sym} 1980 2000 0 0 {name=l249 lab=PTRIM}
C {lab_pin.sym} 2020 2000 0 1 {name=l250 lab=VDD}
T {unit, 12.5 uA} 1980 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 2000 0 0 {name=MTRIM34 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 1970 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 2270 2030 0 1 {name=l252 lab=GROUP2}
C {lab_pin.sym} 2230 2000 0 0 {name=l253 lab=PTRIM}
C {lab_pin.sym} 2270 2000 0 1 {name=l254 lab=VDD}
T {unit, 12.5 uA} 2230 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2000 0 0 {name=MTRIM35 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1970 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 2520 2030 0 1 {name=l256 lab=GROUP2}
C {lab_pin.sym} 2480 2000 0 0 {name=l257 lab=PTRIM}
C {lab_pin.sym} 2520 2000 0 1 {name=l258 lab=VDD}
T {unit, 12.5 uA} 2480 2045 0 0 0.2 0.2 {}
