v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA bias mirror and trim array} -400 -560 0 0 0.2 0.2 {}
T {reference and feeds} -20 -200 0 0 0.2 0.2 {}
T {VB1 and VBUF replicas} 980 -440 0 0 0.2 0.2 {}
T {VG2 and sink replicas, VB3 filter, clamps} 1480 -440 0 0 0.2 0.2 {}
T {enable and trim inverters} 2480 -440 0 0 0.2 0.2 {}
T {group switches} -20 880 0 0 0.2 0.2 {}
T {trim units, one vectored instance a group, each unit a separate device} -20 1280 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=REFDRAIN}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=REFGATE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IREF diode, long l} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -150 0 0 {name=RREF w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -180 0 1 {name=l500 lab=IREF}
C {lab_pin.sym} -200 -120 0 1 {name=l501 lab=REFGATE}
T {4 kohm. Its drop above the diode
sets the cascode gates, so every
feed drain sits 0.17 to 0.32 V up,
matched to MREF's own} -220 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MREFCASCODE l=1u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l502 lab=REFGATE}
C {lab_pin.sym} 20 -120 0 1 {name=l503 lab=REFDRAIN}
C {lab_pin.sym} -20 -150 0 0 {name=l504 lab=IREF}
C {lab_pin.sym} 20 -150 0 1 {name=l505 lab=VSS}
T {twice the width of its
mirror device, low Vgs} -20 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MFEED l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=FEEDDRAIN}
C {lab_pin.sym} 270 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 230 0 0 0 {name=l7 lab=REFGATE}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=VSS}
T {feeds PBIAS, 36 uA} 230 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -150 0 0 {name=MFEEDCASCODE l=1u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -180 0 1 {name=l506 lab=PBIAS}
C {lab_pin.sym} 270 -120 0 1 {name=l507 lab=FEEDDRAIN}
C {lab_pin.sym} 230 -150 0 0 {name=l508 lab=IREF}
C {lab_pin.sym} 270 -150 0 1 {name=l509 lab=VSS}
T {PBIAS follows VDD. Without the
cascode the feed ran -8 % at ss_hot
and +11 % at ff_cold against IREF} 230 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MFEEDTRIM l=1u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=FEEDTRIMDRAIN}
C {lab_pin.sym} 520 30 0 1 {name=l10 lab=ENABLESOURCE}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=REFGATE}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
T {feeds PTRIM, 80 uA} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=MFEEDTRIMCASCODE l=1u w=44u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l510 lab=PTRIM}
C {lab_pin.sym} 520 -120 0 1 {name=l511 lab=FEEDTRIMDRAIN}
C {lab_pin.sym} 480 -150 0 0 {name=l512 lab=IREF}
C {lab_pin.sym} 520 -150 0 1 {name=l513 lab=VSS}
T {cascode, as MFEEDCASCODE} 480 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MENABLE l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l13 lab=ENABLESOURCE}
C {lab_pin.sym} 520 230 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 520 200 0 1 {name=l16 lab=VSS}
T {wide: 4 mV in the feed's source,
where 13 mV had cost 13 % of M2's current} 480 245 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MSOURCEB1 l=1u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -300 0 0 {name=MSOURCEBUF l=1u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -330 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1270 -270 0 1 {name=l44 lab=VBUF}
C {lab_pin.sym} 1230 -300 0 0 {name=l45 lab=PFLAT}
C {lab_pin.sym} 1270 -300 0 1 {name=l46 lab=VDD}
T {8 mA in M5, from the flat reference
so that the buffer keeps its gm at
-40 C, where S21 is least} 1230 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=MREPLICABUF l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l47 lab=VBUF}
C {lab_pin.sym} 1270 30 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1230 0 0 0 {name=l49 lab=VBUF}
C {lab_pin.sym} 1270 0 0 1 {name=l50 lab=VSS}
T {1:128 with M5 in width} 1230 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 200 0 0 {name=CBUF model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 170 0 1 {name=l51 lab=VBUF}
C {lab_pin.sym} 1250 230 0 1 {name=l52 lab=VSS}
T {1 pF} 1230 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MG2R l=0.35u w=10.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l53 lab=VG2}
C {lab_pin.sym} 1520 30 0 1 {name=l54 lab=G2RSOURCE}
C {lab_pin.sym} 1480 0 0 0 {name=l55 lab=VG2}
C {lab_pin.sym} 1520 0 0 1 {name=l56 lab=VSS}
T {M2 replica 1:1, 3.6 um2 for mismatch} 1480 45 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 2000 -330 0 1 {name=l63 lab=VB3R}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MSWITCHBASE l=0.13u w=34u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MTRIMBASE[16:0] l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l300 lab=VDD}
C {lab_pin.sym} 20 1430 0 1 {name=l301 lab=BASE}
C {lab_pin.sym} -20 1400 0 0 {name=l302 lab=PTRIM}
C {lab_pin.sym} 20 1400 0 1 {name=l303 lab=VDD}
T {17 base units, on with EN,
about 19 uA each} -20 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MTRIM0[1:0] l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l304 lab=VDD}
C {lab_pin.sym} 320 1430 0 1 {name=l305 lab=GROUP0}
C {lab_pin.sym} 280 1400 0 0 {name=l306 lab=PTRIM}
C {lab_pin.sym} 320 1400 0 1 {name=l307 lab=VDD}
T {bit 0, 2 units,
about 19 uA each} 280 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MTRIM1[3:0] l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l308 lab=VDD}
C {lab_pin.sym} 620 1430 0 1 {name=l309 lab=GROUP1}
C {lab_pin.sym} 580 1400 0 0 {name=l310 lab=PTRIM}
C {lab_pin.sym} 620 1400 0 1 {name=l311 lab=VDD}
T {bit 1, 4 units,
about 19 uA each} 580 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MTRIM2[7:0] l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l312 lab=VDD}
C {lab_pin.sym} 920 1430 0 1 {name=l313 lab=GROUP2}
C {lab_pin.sym} 880 1400 0 0 {name=l314 lab=PTRIM}
C {lab_pin.sym} 920 1400 0 1 {name=l315 lab=VDD}
T {bit 2, 8 units,
about 19 uA each} 880 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -600 0 0 {name=MB3R l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -630 0 1 {name=l404 lab=VB3R}
C {lab_pin.sym} 1770 -570 0 1 {name=l405 lab=VSS}
C {lab_pin.sym} 1730 -600 0 0 {name=l406 lab=VB3R}
C {lab_pin.sym} 1770 -600 0 1 {name=l407 lab=VSS}
T {sink replica 1:2.5, low overdrive
for headroom at source3} 1730 -555 0 0 0.2 0.2 {}
T {temperature-flat sink reference} 980 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1000 0 0 {name=MSOURCEFLAT l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 1 {name=l520 lab=VDD}
C {lab_pin.sym} 1020 -970 0 1 {name=l521 lab=FLATTOP}
C {lab_pin.sym} 980 -1000 0 0 {name=l522 lab=PBIAS}
C {lab_pin.sym} 1020 -1000 0 1 {name=l523 lab=VDD}
T {18 uA, PTAT} 980 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -850 0 0 {name=RFLATTOP w=0.5u l=5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -880 0 1 {name=l524 lab=FLATTOP}
C {lab_pin.sym} 1000 -820 0 1 {name=l525 lab=FLATDIODE}
T {rhigh, falls 17 % at 105 C
and rises 16 % at -40 C, which
takes the PTAT out of its drop} 1100 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -700 0 0 {name=MFLATDIODE l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l526 lab=FLATDIODE}
C {lab_pin.sym} 1020 -670 0 1 {name=l527 lab=VSS}
C {lab_pin.sym} 980 -700 0 0 {name=l528 lab=FLATDIODE}
C {lab_pin.sym} 1020 -700 0 1 {name=l529 lab=VSS}
T {the follower's Vgs, matched density} 980 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1000 0 0 {name=MPFLATDIODE l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -1030 0 1 {name=l530 lab=VDD}
C {lab_pin.sym} 1420 -970 0 1 {name=l531 lab=PFLAT}
C {lab_pin.sym} 1380 -1000 0 0 {name=l532 lab=PFLAT}
C {lab_pin.sym} 1420 -1000 0 1 {name=l533 lab=VDD}
T {unit fingers, 38 uA} 1380 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -850 0 0 {name=MFLATFOLLOWER l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -880 0 1 {name=l534 lab=PFLAT}
C {lab_pin.sym} 1420 -820 0 1 {name=l535 lab=FLATSOURCE}
C {lab_pin.sym} 1380 -850 0 0 {name=l536 lab=FLATTOP}
C {lab_pin.sym} 1420 -850 0 1 {name=l537 lab=VSS}
T {copies the rhigh drop onto
RFLATBOTTOM, so PFLAT carries
IREF times rhigh over rppd, within
7 % over temperature} 1500 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -700 0 0 {name=RFLATBOTTOM w=0.5u l=13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -730 0 1 {name=l538 lab=FLATSOURCE}
C {lab_pin.sym} 1400 -670 0 1 {name=l539 lab=VSS}
T {6.8 kohm, flat over temperature} 1380 -655 0 0 0.2 0.2 {}
T {sink group switches} 1180 880 0 0 0.2 0.2 {}
T {sink trim units from PFLAT, one vectored instance a group, each unit a separate device} 1180 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MSSWITCHBASE l=0.13u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l601 lab=SBASE}
C {lab_pin.sym} 1220 1030 0 1 {name=l602 lab=VB3R}
C {lab_pin.sym} 1180 1000 0 0 {name=l603 lab=ENB}
C {lab_pin.sym} 1220 1000 0 1 {name=l604 lab=VDD}
T {1u per unit, equal drop} 1180 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MSTRIMBASE[17:0] l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l605 lab=VDD}
C {lab_pin.sym} 1220 1430 0 1 {name=l606 lab=SBASE}
C {lab_pin.sym} 1180 1400 0 0 {name=l607 lab=PFLAT}
C {lab_pin.sym} 1220 1400 0 1 {name=l608 lab=VDD}
T {18 base units, on with EN,
about 7 uA each} 1180 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MSSWITCH0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l609 lab=SGROUP0}
C {lab_pin.sym} 1520 1030 0 1 {name=l610 lab=VB3R}
C {lab_pin.sym} 1480 1000 0 0 {name=l611 lab=T0B}
C {lab_pin.sym} 1520 1000 0 1 {name=l612 lab=VDD}
T {1u per unit, equal drop} 1480 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=MSTRIM0[1:0] l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l613 lab=VDD}
C {lab_pin.sym} 1520 1430 0 1 {name=l614 lab=SGROUP0}
C {lab_pin.sym} 1480 1400 0 0 {name=l615 lab=PFLAT}
C {lab_pin.sym} 1520 1400 0 1 {name=l616 lab=VDD}
T {bit 0, 2 units,
about 7 uA each} 1480 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MSSWITCH1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l617 lab=SGROUP1}
C {lab_pin.sym} 1820 1030 0 1 {name=l618 lab=VB3R}
C {lab_pin.sym} 1780 1000 0 0 {name=l619 lab=T1B}
C {lab_pin.sym} 1820 1000 0 1 {name=l620 lab=VDD}
T {1u per unit, equal drop} 1780 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MSTRIM1[3:0] l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l621 lab=VDD}
C {lab_pin.sym} 1820 1430 0 1 {name=l622 lab=SGROUP1}
C {lab_pin.sym} 1780 1400 0 0 {name=l623 lab=PFLAT}
C {lab_pin.sym} 1820 1400 0 1 {name=l624 lab=VDD}
T {bit 1, 4 units,
about 7 uA each} 1780 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MSSWITCH2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l625 lab=SGROUP2}
C {lab_pin.sym} 2120 1030 0 1 {name=l626 lab=VB3R}
C {lab_pin.sym} 2080 1000 0 0 {name=l627 lab=T2B}
C {lab_pin.sym} 2120 1000 0 1 {name=l628 lab=VDD}
T {1u per unit, equal drop} 2080 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1400 0 0 {name=MSTRIM2[7:0] l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l629 lab=VDD}
C {lab_pin.sym} 2120 1430 0 1 {name=l630 lab=SGROUP2}
C {lab_pin.sym} 2080 1400 0 0 {name=l631 lab=PFLAT}
C {lab_pin.sym} 2120 1400 0 1 {name=l632 lab=VDD}
T {bit 2, 8 units,
about 7 uA each} 2080 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MOFF2R l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l633 lab=G2RSOURCE}
C {lab_pin.sym} 1520 -270 0 1 {name=l634 lab=VSS}
C {lab_pin.sym} 1480 -300 0 0 {name=l635 lab=EN}
C {lab_pin.sym} 1520 -300 0 1 {name=l636 lab=VSS}
T {twin of MOFF2, so that MG2R
sees M2's source drop} 1480 -255 0 0 0.2 0.2 {}
