v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {50 ohm test buffer} -300 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -220 0 0 {name=p1 lab=OUT}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=VBUF}
C {iopin.sym} -300 -100 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M4 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} 120 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=SOURCE}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VSS}
T {follower, 1/gm near 20 ohm} 140 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=M5 l=0.13u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 50 0 0 {name=l5 lab=VBUF}
C {lab_pin.sym} 120 20 0 1 {name=l6 lab=SOURCE}
C {lab_pin.sym} 120 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 50 0 1 {name=l8 lab=VSS}
T {7 mA sink, wide for headroom at ss 105 C} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -40 0 0 {name=COUT model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -70 0 1 {name=l9 lab=SOURCE}
C {lab_pin.sym} 300 -10 0 1 {name=l10 lab=RFOUT}
T {5.4 pF, 13 ohm at 2.35 GHz} 320 -50 0 0 0.2 0.2 {}
