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
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC1 model=cap_cmim w=9.3e-6 l=9.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=gate2}
T {130 fF, k = 0.54 with CDIV
and M2. Set at ff_cold and
code 0 for 50 mV of overdrive
at the -24 dBm trough} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=CDIV model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 1 {name=l3 lab=gate2}
C {lab_pin.sym} 250 30 0 1 {name=l4 lab=VSS}
T {75 fF, twice M2's gate
capacitance, so k moves
little over the corners} 230 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RG2 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=VG2}
C {lab_pin.sym} 500 30 0 1 {name=l6 lab=gate2}
T {2 kOhm, gate bias settles in 1 ns} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M2 l=0.35u w=10.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 0 0 0 {name=l7 lab=gate2}
C {lab_pin.sym} 770 -30 0 1 {name=l8 lab=drain2}
C {lab_pin.sym} 770 30 0 1 {name=l9 lab=source2}
C {lab_pin.sym} 770 0 0 1 {name=l10 lab=VSS}
T {3.6 um2, 1:1 with MG2R.
Vov near 0.3 V at tt keeps its IM3
compressive at every corner.
M1's 0.13 um would need 2 mA
for this area and overdrive} 730 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 0 0 0 {name=RL2 w=1e-6 l=36e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1000 30 0 1 {name=l12 lab=drain2}
T {253 Ohm, drawn like RD.
Largest drop that leaves the
sink 50 mV at ss_hot code 7} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=M3 l=0.5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 0 0 0 {name=l13 lab=drain2}
C {lab_pin.sym} 1270 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1270 30 0 1 {name=l15 lab=source3}
C {lab_pin.sym} 1270 0 0 1 {name=l16 lab=VSS}
T {0.5 um for its lower threshold.
Narrow on purpose: its own IM3 adds
to M2's in phase and carries 40 % of
the injection, and the small gate
keeps RL2's pole clear of the band} 1230 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MSINK l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l17 lab=VB3}
C {lab_pin.sym} 1520 -30 0 1 {name=l18 lab=source3}
C {lab_pin.sym} 1520 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=VSS}
T {2.5 times MB3R, 0.54 mA at code 4,
trimmed with M2 and flat over
temperature, so M3's IM3 rises
at 105 C where M2's falls} 1480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1750 0 0 0 {name=RD w=1e-6 l=56e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -30 0 1 {name=l21 lab=source3}
C {lab_pin.sym} 1750 30 0 1 {name=l22 lab=inject}
T {400 Ohm, drawn like RL2. Its corner
with CC2 near the band turns the
injection to oppose the own IM3} 1730 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CC2 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l23 lab=inject}
C {lab_pin.sym} 2000 30 0 1 {name=l24 lab=OUT}
T {122 fF, injection strength} 1980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=MOFF2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 200 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 770 170 0 1 {name=l31 lab=source2}
C {lab_pin.sym} 770 230 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 770 200 0 1 {name=l33 lab=VSS}
T {opens with EN low, so the
gate swing cannot turn M2 on} 730 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 200 0 0 {name=MOFF3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 200 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 1270 170 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1270 230 0 1 {name=l36 lab=source3}
C {lab_pin.sym} 1270 200 0 1 {name=l37 lab=VDD}
T {holds source3 at VDD with EN
low. A floating source3 let M3
rectify the OUT swing (slope
3.54 at ff_hot, compensator off)} 1230 250 0 0 0.2 0.2 {}
