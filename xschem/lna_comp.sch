v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Post-IM3 compensator} -400 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=OUT}
C {ipin.sym} -400 -300 0 0 {name=p2 lab=VG2}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=VB3}
C {ipin.sym} -400 -240 0 0 {name=p6 lab=EN}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC1 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=gate2}
T {0.87 pF, k = 0.92 with
CDIV and M2 gate} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=CDIV model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 1 {name=l3 lab=gate2}
C {lab_pin.sym} 250 30 0 1 {name=l4 lab=VSS}
T {38 fF, linear part
of the divider} 230 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RG2 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=VG2}
C {lab_pin.sym} 500 30 0 1 {name=l6 lab=gate2}
T {2 kOhm, gate bias settles in 2 ns.
A slow bias let the swing on the
nonlinear gate pull its mean down} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M2 l=0.26u w=13.84u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 0 0 0 {name=l7 lab=gate2}
C {lab_pin.sym} 770 -30 0 1 {name=l8 lab=drain2}
C {lab_pin.sym} 770 30 0 1 {name=l9 lab=source2}
C {lab_pin.sym} 770 0 0 1 {name=l10 lab=VSS}
T {3.6 um2 for mismatch,
0.26 um peaks g3/Id,
Vov 0.30 V} 730 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 0 0 0 {name=RL2 w=1e-6 l=15e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1000 30 0 1 {name=l12 lab=drain2}
T {113 Ohm, 89 mV drop, set by
MSINK at ss 105 C code 7} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=M3 l=0.3u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 0 0 0 {name=l13 lab=drain2}
C {lab_pin.sym} 1270 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1270 30 0 1 {name=l15 lab=source3}
C {lab_pin.sym} 1270 0 0 1 {name=l16 lab=VSS}
T {wide and long for low
Vgs, keeps MSINK headroom} 1230 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MSINK l=0.26u w=13.84u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l17 lab=VB3}
C {lab_pin.sym} 1520 -30 0 1 {name=l18 lab=source3}
C {lab_pin.sym} 1520 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=VSS}
T {same fingers as M2,
so M3 current = M2} 1480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1750 0 0 0 {name=RD w=1e-6 l=30e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -30 0 1 {name=l21 lab=source3}
C {lab_pin.sym} 1750 30 0 1 {name=l22 lab=inject}
T {213 Ohm, drawn like RL2,
sets injection phase} 1730 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CC2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l23 lab=inject}
C {lab_pin.sym} 2000 30 0 1 {name=l24 lab=OUT}
T {75 fF, injection
strength} 1980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=MOFF2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 200 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 770 170 0 1 {name=l31 lab=source2}
C {lab_pin.sym} 770 230 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 770 200 0 1 {name=l33 lab=VSS}
T {enable switch, 40 um for
a few ohms in M2's source;
opens with EN low so that the
OUT swing cannot turn M2 on} 730 250 0 0 0.2 0.2 {}
