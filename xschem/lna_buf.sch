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
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M4 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l1 lab=GATE}
C {lab_pin.sym} 120 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=SOURCE}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=SOURCE}
T {body on its source, no body effect,
1/gm near 18 ohm. Its gate current carries
IM3 in proportion to its width, and that
IM3 reaches OUT in quadrature with the
amplifier's own, so the products at 2.2
and 2.5 GHz part as the tank tilts} 250 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -250 0 0 {name=RGATE w=2u l=2.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -280 0 1 {name=l16 lab=OUT}
C {lab_pin.sym} -100 -220 0 1 {name=l17 lab=GATE}
T {310 ohm. With M4's input capacitance it
turns the buffer's IM3 at OUT about 50 deg
towards the amplifier's, which keeps the
two products within 2 dB at tt. It costs
0.8 dB of S21} 30 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1000 -150 0 0 {name=DISOLATION model=isolbox l=28u w=14u spiceprefix=X}
C {lab_pin.sym} 1000 -210 0 1 {name=l11 lab=SOURCE}
C {lab_pin.sym} 1000 -150 0 1 {name=l12 lab=SOURCE}
C {lab_pin.sym} 1000 -90 0 1 {name=l13 lab=VSS}
T {M4's isolated p-well. The deep n-well is
tied to the p-well: at VDD, ngspice found a
false operating point in the kit's p-well
diode model, with 12 mA through it} 1130 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M5 l=0.13u w=640u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l5 lab=VBUF}
C {lab_pin.sym} 120 70 0 1 {name=l6 lab=SOURCE}
C {lab_pin.sym} 120 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l8 lab=VSS}
T {8 mA in 4 um fingers, 1:128 with the replica.
Wide for 50 mV of headroom at the trough
of SOURCE at ss 105 C} 250 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=COUT model=cap_cmim w=90u l=90u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l9 lab=SOURCE}
C {lab_pin.sym} 1000 130 0 1 {name=l10 lab=RFOUT}
T {12 pF, 6 ohm at 2.35 GHz} 1130 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CSINK model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l14 lab=VBUF}
C {lab_pin.sym} 1000 330 0 1 {name=l15 lab=VSS}
T {5.4 pF on M5's gate. Without it SOURCE
moved VBUF through M5's Cgd, and M5 loaded
SOURCE like a resistor: 0.8 dB less S21} 1130 310 0 0 0.2 0.2 {}
