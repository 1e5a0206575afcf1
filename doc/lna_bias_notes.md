# lna_bias

lna_bias turns the external PTAT reference IREF into the bias lines of the LNA. IREF is sunk into the
NMOS diode MREF, whose gate (REFGATE) sits one rppd drop (RREF) below IREF, so that the cascodes
MREFCASCODE, MFEEDCASCODE and MFEEDTRIMCASCODE take IREF as their gate. The two cascoded NMOS feeds
mirror IREF into two PMOS diodes. PBIAS (MPDIODE) feeds the VB1 replica and the temperature-flat
reference. PTRIM (MPTRIMDIODE) feeds the 31 trim units that sum into the VG2 replica MG2R. The
cascodes hold the feeds' drains still over the supply, so the mirror ratios do not move with VDD.

The temperature-flat reference takes a PTAT current from PBIAS (MSOURCEFLAT) and passes it through
RFLATTOP (rhigh) above the diode MFLATDIODE. MFLATFOLLOWER takes off a gate-source voltage like the
one that MFLATDIODE adds, so the drop across RFLATTOP lands on RFLATBOTTOM (rppd), and the current
that it drives into the PMOS diode MPFLATDIODE follows the PTAT current times the ratio of rhigh to
rppd. rhigh falls with temperature, which cancels most of the PTAT rise: PFLAT's current moves by
about 15 % from -40 to 105 C, against 62 % for IREF. PFLAT feeds the
32 sink trim units that sum into the sink replica MB3R, and the buffer's replica MREPLICABUF (through
MSOURCEBUF). VB3 is the sink replica's gate through a 21 kohm rppd and a 1 pF cap_cmim. Every current comes from IREF,
so the block has no self-biased loop and needs no start-up circuit.

## Trim and enable

The trim scales both replicas of the compensator with the same code. M2's replica MG2R sums 8/1 um
units of about 19 uA from PTRIM: 17 base units are on while EN is high, and groups of 2, 4 and 8 units
are switched by T0, T1 and T2. The sink replica MB3R sums 3/1 um units of about 7 uA from PFLAT in the
same way, with 18 base units and groups of 2, 4 and 8. Each trim group is one vectored instance on the
sheet (MTRIM2[7:0] for bit 2 of M2's trim), which xschem netlists as separate devices, so every unit
draws its mismatch on its own. Each group switch has a fixed width per unit (2 um in M2's trim, 1 um
in the sink's), so every group sees the same drop. MG2R has MOFF2R, a twin of MOFF2, in its source, so
that it sees M2's own source drop.

From code 0 to code 7 the compensator current (the rise of the supply current over its EN-low value)
grows by 1.634 at ss_hot to 1.683 at ss_cold, 1.671 at tt, against the specification's 1.667 for plus
or minus 25 % (`signoff run signoff/lna_core.toml`, trim_span, extracted core).

With EN low, MENABLE cuts the PTRIM feed, MTRIMOFF pulls PTRIM to VDD, the sink trim's base switch
opens, and MCLAMPG2 and MCLAMPB3 pull VG2 and VB3 to VSS. Four small inverters make the inverted
enable and trim bits.

## Sizes and currents

Currents are from an operating point of the schematic at code 4 (the trim_currents bench's circuit
with the device currents printed, from `signoff sim signoff/lna.toml trim_currents --schematic` at
each corner, on a copy of its deck), at tt and at the two ends of the temperature range.

| Device | Size (w/l, fingers) | tt | ss_cold | ss_hot | Role |
|---|---|---|---|---|---|
| MREF, MREFCASCODE | 14/1 um, 7 and 28/1 um, 7 | 50 uA | 39 uA | 63 uA | IREF diode and its cascode |
| RREF | rppd 0.5/8 um | | | | cascode gate drop |
| MFEED, MFEEDCASCODE, MPDIODE | 10/1, 20/1 and 32/1 um | 36 uA | 28 uA | 45 uA | PBIAS |
| MFEEDTRIM, MFEEDTRIMCASCODE, MPTRIMDIODE | 22/1, 44/1 and 32/1 um | 76 uA | 58 uA | 94 uA | PTRIM |
| MSOURCEB1, MREPLICAB1 | 104/1 um, 26 and 2.5/0.13 um, 1 | 117 uA | 88 uA | 144 uA | VB1, M1 carries 47 times this |
| MSOURCEFLAT, RFLATTOP, MFLATDIODE | 16/1 um, rhigh 0.5/5 um, 4/1 um | 18 uA | 13 uA | 22 uA | flat reference, input |
| MFLATFOLLOWER, RFLATBOTTOM, MPFLATDIODE | 8/1 um, rppd 0.5/13 um, 16/1 um | 38 uA | 35 uA | 41 uA | PFLAT |
| MB3R | 32/0.5 um, 8 | 188 uA | 171 uA | 198 uA | sink replica, 26 units at code 4; MSINK is 2.5 times MB3R |
| MSOURCEBUF, MREPLICABUF | 28/1 um, 7 and 5/0.13 um, 1 | 67 uA | 61 uA | 71 uA | VBUF, M5 is 128 times the replica's width |
| MG2R, MOFF2R | 10.4/0.35 um, 4 and 40/0.13 um, 8 | 469 uA | 352 uA | 552 uA | VG2 replica, 25 units at code 4, 1:1 with M2, 3.6 um^2 |
| MTRIMBASE[16:0], MTRIM0[1:0], MTRIM1[3:0], MTRIM2[7:0] | 8/1 um, 2 each | | | | M2's trim units |
| MSTRIMBASE[17:0], MSTRIM0[1:0], MSTRIM1[3:0], MSTRIM2[7:0] | 3/1 um, 1 each | | | | sink trim units |

The buffer is fed from PFLAT because S21 is least at ss_cold, where a PTAT buffer current falls by
about a fifth. The replica currents against code are tabulated in lna_comp's notes.

## Known limits

PFLAT is flat over temperature but not over process. The sink and buffer currents move by about 10 %
over the five corners (M5 carries 5.96 mA at ss_cold and 9.88 mA at ff_hot, 7.84 mA at tt).

The VB1 replica is half of one of M1's 5 um fingers, because a whole finger would push the block
above its current budget. Its ratio was set at tt, so narrow-width effects add some spread at the
corners. The PTAT IREF moves M1 from about 4.0 mA at ss_cold to about 6.3 mA at ss_hot.

The VG2 replica is 1:1 with M2 so that each has 3.6 um^2 of gate, and it carries M2's own current.
With EN low the sink trim's base units are cut off, but its bit groups stay on, since PFLAT also
feeds the buffer. At code 4 they put 58 uA into MB3R and MCLAMPB3 (15 uA of it through RB3), and at
code 7 about 0.1 mA, so the EN-low supply current at tt is 13.69 mA at code 0, 13.75 mA at code 4
and 13.79 mA at code 7 (schematic operating point).
