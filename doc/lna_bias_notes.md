# lna_bias

lna_bias turns the external PTAT reference IREF into the bias lines of the LNA. IREF is sunk into the
NMOS diode MREF, whose gate (REFGATE) sits one rppd drop (RREF) below IREF, so that the cascodes
MREFCASCODE, MFEEDCASCODE and MFEEDTRIMCASCODE take IREF as their gate. The two cascoded NMOS feeds
mirror IREF into two PMOS diodes. PBIAS (MPDIODE) feeds the VB1 replica and the temperature-flat
reference. PTRIM (MPTRIMDIODE) feeds the 35 trim units that sum into the VG2 replica MG2R. The
cascodes hold the feeds' drains still over the supply, so the mirror ratios do not move with VDD.

The temperature-flat reference takes a PTAT current from PBIAS (MSOURCEFLAT) and passes it through
RFLATTOP (rhigh) above the diode MFLATDIODE. MFLATFOLLOWER takes off a gate-source voltage like the
one that MFLATDIODE adds, so the drop across RFLATTOP lands on RFLATBOTTOM (rppd), and the current
that it drives into the PMOS diode MPFLATDIODE follows the PTAT current times the ratio of rhigh to
rppd. rhigh falls with temperature, which cancels most of the PTAT rise: PFLAT's current moves by
about 15 % from -40 to 105 C, against 62 % for IREF. PFLAT feeds the
sink replica MB3R (through MSOURCEB3) and the buffer's replica MREPLICABUF (through MSOURCEBUF). VB3
is the sink replica's gate through a 21 kohm rppd and a 1 pF cap_cmim. Every current comes from IREF,
so the block has no self-biased loop and needs no start-up circuit.

## Trim and enable

Each trim group is one vectored instance on the sheet (MTRIM2[7:0] for bit 2), which xschem
netlists as separate devices, so the 35 units draw their mismatch one by one. 21 base units are on
while EN is high, and groups of 2, 4 and 8 units are switched by T0, T1 and T2, so the replica
current is I_nom (0.75 + code/14). Each group switch is a PMOS with 2 um of width per unit, so every
group sees the same drop. With EN low, MENABLE cuts the PTRIM feed, MTRIMOFF pulls PTRIM to VDD, and
MCLAMPG2 and MCLAMPB3 pull VG2 and VB3 to VSS. Four small inverters make the inverted enable and trim
bits.

The sink replica is not trimmed, so the trim moves only M2's share of the compensator current. From
code 0 to code 7 that current (the rise of the supply current over its EN-low value) grows by 1.328
at tt and by 1.306 to 1.353 over the corners (`signoff run signoff/lna_core.toml`, extracted core),
short of the specification's plus or minus 25 %, which is 1.667; the row is open. A trimmed sink
reached 1.64 to 1.70, but the follower's own distortion falls as its current rises, so the injection
weakened with the code, and each of four recorded variants worsened the IIP3 rise at tt by 0.38 dB
or more or the product split at ff_cold by 0.18 dB (doc/failures.md, Trim span of the compensator
current).

## Sizes and currents

Currents are from an operating point of the schematic at code 2 (the power bench's circuit with an
`op` in place of its transient, `signoff sim signoff/lna.toml power --schematic` on a copy of the
project), at tt and at the two ends of the temperature range.

| Device | Size (w/l, fingers) | tt | ss_cold | ss_hot | Role |
|---|---|---|---|---|---|
| MREF, MREFCASCODE | 14/1 um, 7 and 28/1 um, 7 | 50 uA | 39 uA | 63 uA | IREF diode and its cascode |
| RREF | rppd 0.5/8 um | | | | cascode gate drop |
| MFEED, MFEEDCASCODE, MPDIODE | 10/1, 20/1 and 32/1 um | 36 uA | 28 uA | 45 uA | PBIAS |
| MFEEDTRIM, MFEEDTRIMCASCODE, MPTRIMDIODE | 22/1, 44/1 and 32/1 um | 76 uA | 58 uA | 94 uA | PTRIM |
| MSOURCEB1, MREPLICAB1 | 104/1 um, 26 and 2.5/0.13 um, 1 | 117 uA | 88 uA | 144 uA | VB1, M1 carries 47 times this |
| MSOURCEFLAT, RFLATTOP, MFLATDIODE | 16/1 um, rhigh 0.5/5 um, 4/1 um | 18 uA | 13 uA | 22 uA | flat reference, input |
| MFLATFOLLOWER, RFLATBOTTOM, MPFLATDIODE | 8/1 um, rppd 0.5/13 um, 16/1 um | 38 uA | 35 uA | 41 uA | PFLAT |
| MSOURCEB3, MB3R | 24/1 um, 6 and 10/0.5 um, 4 | 58 uA | 53 uA | 61 uA | sink replica, MSINK is 8 times MB3R |
| MSOURCEBUF, MREPLICABUF | 28/1 um, 7 and 5/0.13 um, 1 | 67 uA | 61 uA | 71 uA | VBUF, M5 is 128 times the replica's width |
| MG2R | 10.4/0.35 um, 4 | 469 uA | 352 uA | 555 uA | VG2 replica, 1:1 with M2, 3.6 um^2 |
| MTRIMBASE[20:0], MTRIM0[1:0], MTRIM1[3:0], MTRIM2[7:0] | 8/1 um, 2 each | | | | trim units |

The buffer is fed from PFLAT because S21 is least at ss_cold, where a PTAT buffer current falls by
about a fifth. The replica currents against code are tabulated in lna_comp's notes.

## Known limits

PFLAT is flat over temperature but not over process. The sink and buffer currents move by about 10 %
over the five corners (M5 carries 5.96 mA at ss_cold and 9.88 mA at ff_hot, 7.84 mA at tt).

The VB1 replica is half of one of M1's 5 um fingers, because a whole finger would push the block
above its current budget. Its ratio was set at tt, so narrow-width effects add some spread at the
corners. The PTAT IREF moves M1 from about 4.0 mA at ss_cold to about 6.3 mA at ss_hot.

The VG2 replica is 1:1 with M2 so that each has 3.6 um^2 of gate, and it carries M2's own current.
With EN low the sink replica stays on, and MCLAMPB3 draws about 20 uA from it through RB3.
