v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA input stage} -300 -340 0 0 0.4 0.4 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=G}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=S}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VB1}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 0 1 0 {name=CIN model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} -70 0 0 1 {name=l1 lab=G}
C {lab_pin.sym} -130 0 0 0 {name=l2 lab=GATE}
T {DC block, 6 pF, keeps Lg
near 4.7 nH with the smaller Cex} -50 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -120 0 0 {name=RBIAS w=0.5u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -150 0 1 {name=l3 lab=VB1}
C {lab_pin.sym} -100 -90 0 1 {name=l4 lab=GATE}
T {30 k. Keep it large: the gate must float
at 100 MHz, or IM3 rises by up to 7 dB} 30 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l5 lab=GATE}
C {lab_pin.sym} 120 70 0 1 {name=l6 lab=CASC}
C {lab_pin.sym} 120 130 0 1 {name=l7 lab=S}
C {lab_pin.sym} 120 100 0 1 {name=l8 lab=VSS}
T {5.5 mA, gm/Id near 8, strong inversion,
near the zero of its own g3} 250 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=CEX model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 1 {name=l9 lab=GATE}
C {lab_pin.sym} 0 280 0 1 {name=l10 lab=S}
T {0.86 pF, about 1.1 pF with Cgs:
wT,eff/w0 near 2.5, Re(Zin) 50 ohm} 130 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=M1C l=0.13u w=360u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -50 0 0 {name=l11 lab=CASCODEGATE}
C {lab_pin.sym} 120 -80 0 1 {name=l12 lab=OUT}
C {lab_pin.sym} 120 -20 0 1 {name=l13 lab=CASC}
C {lab_pin.sym} 120 -50 0 1 {name=l14 lab=VSS}
T {three times M1. Its lower Vgs raises M1's
drain, which sets most of M1's own IM3,
and its source node moves less} 250 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -150 0 0 {name=RPHIGH w=4.0u l=1.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -180 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 300 -120 0 1 {name=l16 lab=OUT}
C {sg13g2_pr/rsil.sym} 450 -150 0 0 {name=RPSIL w=0.5u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -180 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 450 -120 0 1 {name=l18 lab=OUT}
T {255 ohm across the tank. Their drifts with
temperature cancel, and the pair rises 15 %
at the slow corners, where M1's gm is low,
and falls 21 % at the fast ones} 410 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 -150 0 0 {name=CTANK model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 650 -180 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 650 -120 0 1 {name=l20 lab=VSS}
T {0.54 pF, tank Q near 2.5 with 3.55 nH.
MIM is two fifths of the tank, so the MIM and
device corners partly cancel and the S21
peak stays within 2.21 to 2.30 GHz} 740 -100 0 0 0.2 0.2 {}
T {cascode gate bias} 900 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=RCASCODETOP w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 70 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 900 130 0 1 {name=l22 lab=CASCODEGATE}
T {20 k. The gate sits 0.4 of (VDD less two
thresholds) below VDD: 12 to 45 mV at ss,
74 mV at tt, 110 to 160 mV at ff. M1 keeps
its Vds where thresholds are high, and M1c
gains room where they are low} 1030 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=RCASCODEBOTTOM w=0.5u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 1 {name=l23 lab=CASCODEGATE}
C {lab_pin.sym} 900 330 0 1 {name=l24 lab=DIVIDER}
T {30 k, 1 to 9 uA} 1030 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=MCASCODEDIODE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 450 0 0 {name=l25 lab=DIVIDER}
C {lab_pin.sym} 920 420 0 1 {name=l26 lab=DIVIDER}
C {lab_pin.sym} 920 480 0 1 {name=l27 lab=DIODES}
C {lab_pin.sym} 920 450 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MCASCODEDIODE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l29 lab=DIODES}
C {lab_pin.sym} 920 570 0 1 {name=l30 lab=DIODES}
C {lab_pin.sym} 920 630 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l32 lab=VSS}
T {M1's length, so that both
thresholds follow M1c's corner} 1050 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 300 0 0 {name=CCASCODE model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 270 0 1 {name=l33 lab=CASCODEGATE}
C {lab_pin.sym} 1250 330 0 1 {name=l34 lab=VSS}
T {3.75 pF, 18 ohm at 2.35 GHz:
M1c's gate at RF ground} 1380 310 0 0 0.2 0.2 {}
