# lna_bias

lna_bias turns the external PTAT reference IREF into the four bias lines of the LNA. IREF is sunk into
the NMOS diode MREF, and two NMOS legs mirror it into two PMOS diodes. PBIAS (MPDIODE) feeds the PMOS
sources of the VB1 and VBUF replicas and of the sink replica MB3R, which stay on whatever EN is.
PTRIM (MPTRIMDIODE) feeds the 35 trim units that sum into the VG2 replica MG2R. VB3 is the sink
replica's gate through a 21 kohm rppd and a 1 pF cap_cmim. The sink replica is not trimmed, since the
follower's own distortion falls as its current rises and would undo the trim.
Every current comes from IREF, so the block has no self-biased loop and needs no start-up circuit.

## Trim and enable

Each trim group is one vectored instance on the sheet (MTRIM2[7:0] for bit 2), which xschem
netlists as separate devices, so the 35 units draw their mismatch one by one. 21 base units are on while EN is high, and groups of 2, 4 and 8
units are switched by T0, T1 and T2, so the replica current is I_nom (0.75 + code/14). Each group
switch is a PMOS with 2 um of width per unit, so every group sees the same drop. With EN low, MENABLE
cuts the PTRIM feed, MTRIMOFF pulls PTRIM to VDD, and MCLAMPG2 and MCLAMPB3 pull VG2 and VB3 to VSS.
Four small inverters make the inverted enable and trim bits.

## Sizes

| Device | Size (w/l, fingers) | Current at tt | Role |
|---|---|---|---|
| MREF | 14/1 um, 7 | 50 uA | IREF diode |
| MFEED, MPDIODE | 10/1 um, 5 and 32/1 um, 8 | 40 uA | PBIAS |
| MFEEDTRIM, MPTRIMDIODE | 22.4/1 um, 8 and 32/1 um, 8 | 80 uA | PTRIM |
| MREPLICAB1 | 2.5/0.13 um, 1 | 109 uA | half an M1 finger, M1 carries about 50 times this |
| MREPLICABUF | 2.5/0.13 um, 1 | 54 uA | half an M5 finger, M5 carries about 130 times this |
| MG2R | 10.4/0.35 um, 4 | 402 to 668 uA | VG2 replica, 1:1 with M2, 3.6 um^2 |
| MTRIMBASE[20:0], MTRIM0[1:0], MTRIM1[3:0], MTRIM2[7:0] | 8/1 um, 2 each | 19 uA each | trim units |
| MSOURCEB3 | 92/1 um, 23 | 117 uA | feeds the sink replica from PBIAS |
| MB3R | 12.5/0.5 um, 3 | 117 uA | sink replica, MSINK is 8 times its size |

The replica currents against code are tabulated in lna_comp's notes. The code steps measured there are
7.0 to 7.1 % of the middle current, and they are monotonic.

## Known limits

The VB1 and VBUF replicas are half a finger of the 5 um fingers of M1 and M5, because a whole finger
would push the block above its current budget. Their ratios were set at tt, so narrow-width effects add
some spread at the corners. The PTAT IREF moves M1 from about 4 mA at ss and -40 C to about 6 mA at ss
and 105 C.

The VG2 replica is 1:1 with M2 so that each has 3.6 um^2 of gate, and it carries M2's own current.
The block therefore draws about 0.97 mA at code 3 with IREF, against the 0.7 mA budgeted. With EN
low the sink replica stays on, and MCLAMPB3 draws about 20 uA from it through RB3.
