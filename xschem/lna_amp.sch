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
C {sg13g2_pr/cap_cmim.sym} -100 0 1 0 {name=CIN model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} -70 0 0 1 {name=l1 lab=G}
C {lab_pin.sym} -130 0 0 0 {name=l2 lab=GATE}
T {DC block, 3 pF, small against Ct} -160 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -120 0 0 {name=RBIAS w=0.5u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -150 0 1 {name=l3 lab=VB1}
C {lab_pin.sym} -100 -90 0 1 {name=l4 lab=GATE}
T {30 k, far above the 50 ohm input} -80 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l5 lab=GATE}
C {lab_pin.sym} 120 70 0 1 {name=l6 lab=CASC}
C {lab_pin.sym} 120 130 0 1 {name=l7 lab=S}
C {lab_pin.sym} 120 100 0 1 {name=l8 lab=VSS}
T {5.5 mA, gm/Id near 8, strong inversion} 140 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CEX model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l9 lab=GATE}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=S}
T {1.35 pF gate-source, sets wT,eff/w0 near 3} 20 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=M1C l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -50 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 120 -80 0 1 {name=l12 lab=OUT}
C {lab_pin.sym} 120 -20 0 1 {name=l13 lab=CASC}
C {lab_pin.sym} 120 -50 0 1 {name=l14 lab=VSS}
T {cascode, gate at VDD} 140 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -150 0 0 {name=RP w=2u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -180 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 300 -120 0 1 {name=l16 lab=OUT}
T {290 ohm across the tank, low Q} 320 -160 0 0 0.2 0.2 {}
