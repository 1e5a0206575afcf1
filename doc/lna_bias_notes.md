# lna_bias

lna_bias turns the external PTAT reference IREF into the four bias lines of the LNA. IREF is sunk into
the NMOS diode MREF, and two NMOS legs mirror it into two PMOS diodes. PBIAS (MPDIODE) feeds the PMOS
sources of the VB1 and VBUF replicas, which stay on whatever EN is. PTRIM (MPTRIMDIODE) feeds the 35
trim units that sum into the VG2 replica. VB3 is VG2 through a 21 kΩ rppd and a 1 pF cap_cmim. The block
has no self-biased loop, since every current comes from IREF, so it needs no start-up circuit. A power-up
transient at tt (VDD and IREF ramped over 2 µs, code 3) settles to the DC operating point.

## Sizes and currents

Every figure below is a DC operating point at tt, 1.2 V and 27 °C.

| Device | Size (w/l, fingers) | Current | Role |
|---|---|---|---|
| MREF | 14u/1u, 7 | 50 µA | IREF diode |
| MFEED, MPDIODE | 10u/1u, 5 and 32u/1u, 8 | 39.9 µA | PBIAS |
| MFEEDTRIM, MPTRIMDIODE | 9.63u/1u, 5 and 32u/1u, 8 | 35.5 µA | PTRIM, sets I_nom |
| MREPLICAB1 | 2.5u/0.13u, 1 | 109.1 µA | half an M1 finger, M1 carries 50.6 times this |
| MREPLICABUF | 2.5u/0.13u, 1 | 105.8 µA | half an M5 finger, M5 carries 66.2 times this |
| MG2R | 8u/0.25u, 2 | 187 to 312 µA | VG2 replica, 2 µm² |
| MTRIM01 to MTRIM35 | 8u/1u, 2 each | 8.91 µA each | trim units |

The VG2 replica is 8u/0.25u with two 4 µm fingers, the nearest size with the placeholder's length and
finger width that reaches 1.8 µm². M2 then becomes 16u/0.25u with four fingers at a ratio of 1:2. The
MSOURCEB1 and MSOURCEBUF widths were set in simulation so that M1 carries 5.52 mA and M5 7.00 mA. Each
group switch is a PMOS with 2 µm of width per unit, so every group sees the same drop (64 mV at tt).

## Trim code table

The table comes from the xschem netlist of lna_bias.sch in an ngspice DC testbench at tt, 1.2 V and
27 °C. The loads are an M1 copy (gate from VB1 through 10 kΩ rppd, drain at 0.49 V), an M5 copy (drain
at 0.45 V), an M2 copy at 16u/0.25u with four fingers (gate from VG2 through 10 kΩ, drain at 0.8 V)
and an M3 sink copy at 32u/0.25u with eight fingers (drain at 0.3 V). EN and T2..T0 are driven through
1 kΩ. The block current includes IREF.

| Code | Target I_G2 (µA) | I(MG2R) (µA) | Step (% of I_nom) | I(M2 copy) (µA) | I(M3 copy) (µA) | Block current (mA) |
|---|---|---|---|---|---|---|
| 0 | 187.5 | 187.5 | | 415 | 661 | 0.528 |
| 1 | 205.4 | 205.3 | 7.12 | 451 | 722 | 0.546 |
| 2 | 223.2 | 223.1 | 7.12 | 487 | 784 | 0.563 |
| 3 | 241.1 | 240.8 | 7.11 | 523 | 845 | 0.581 |
| 4 | 258.9 | 258.6 | 7.11 | 558 | 905 | 0.599 |
| 5 | 276.8 | 276.4 | 7.10 | 594 | 966 | 0.617 |
| 6 | 294.6 | 294.1 | 7.10 | 629 | 1026 | 0.634 |
| 7 | 312.5 | 311.8 | 7.09 | 665 | 1086 | 0.652 |

Every step lies within 7.01 to 7.13 % of the corner's own I_nom at ss, ff and tt over −40 and 105 °C,
and the codes are monotonic. With EN low the block draws 0.305 mA, VG2 and VB3 sit below 0.1 mV and
the M2 copy carries 2.4 nA at tt (14 nA at ss and 105 °C).

## Headroom

The rule applies to every device that must be saturated. The group switches, MENABLE, MTRIMOFF, the
clamps and the inverters are switches in triode or off by intent, so they are left out. Figures are at
code 7 with the PTAT IREF.

| Corner | Worst device | Vds (mV) | Vdsat (mV) | Margin (mV) |
|---|---|---|---|---|
| mos_ss, res_wcs, cap_wcs, 1.08 V, −40 °C | MSOURCEB1 | 365 | 138 | 227 |
| mos_ss, res_wcs, cap_wcs, 1.08 V, 105 °C | MSOURCEB1 | 362 | 223 | 140 |
| mos_ff, res_bcs, cap_bcs, 1.32 V, 105 °C | MREF | 343 | 220 | 122 |

## Open points

- The replicas are half a finger (2.5 µm) of the 5 µm fingers of M1 and M5, because a whole finger would
  push the block above its 0.7 mA budget. The ratios were therefore set at tt, and narrow-width effects
  add some spread at the corners.
- The M2 copy carries 2.22 times the replica current, not 2, because its drain sits at 0.8 V against
  the replica's 0.56 V. You should allow for this in lna_comp.
- An M3 sink with a 0.3 V drain keeps only 10 mV over Vdsat at ss and 105 °C and falls 11 mV short at ff,
  1.32 V and 105 °C. lna_comp must give its sink more drain voltage or more width.
- The block draws 0.58 to 0.60 mA at codes 3 and 4 and 0.65 mA at code 7 at tt. At ff, 1.32 V and
  105 °C code 7 reaches 0.86 mA because IREF is PTAT.
- No mismatch run was made.
