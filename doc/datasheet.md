# Linearised 2.35 GHz LNA: datasheet

The LNA is a cascode common-source stage with inductive source degeneration, on sg13_lv transistors of
IHP SG13G2 and one supply. A post-IM3 compensator at its output cancels part of its third-order
intermodulation, and a 3-bit trim sets the compensator current. You feed it a PTAT reference current,
an enable and the trim code, and you load OUT with the mixer.

The electrical figures on this page come from the schematic netlists and from the run named beside
them, since signoff/lna.toml does not simulate the drawn core yet. No figure comes from the model yet.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -40 to 105 C |
| Band | 2.3 to 2.4 GHz |
| Source and buffer load | 50 ohm |
| OUT load | 200 fF (mixer input) |
| IREF | 50 uA x (T + 273.15)/300.15, sunk into the IREF diode |
| EN, T2..T0 | static CMOS levels, 0 or VDD |
| Off-core parts | Lg 4.65 nH, Ls 1.1 nH, Ld 3.55 nH, each with a Q of 10 at 2.35 GHz |

## Electrical characteristics

Over the five corners of `signoff run signoff/lna.toml`: tt at 1.2 V and 27 C; ss with worst-case
passives at 1.08 V and 105 C (ss_hot) or -40 C (ss_cold); ff with best-case passives at 1.32 V and
105 C (ff_hot) or -40 C (ff_cold). The trim code is 7, chosen at tt by `make trim`.

| Parameter | Specification's limit | Min | tt | Max | Note |
|---|---|---|---|---|---|
| IIP3, compensator on | at least -7 dBm | | +8.50 dBm | | no valid figure at ff_cold and ff_hot, where the IM3 slope leaves 2.5 to 3.5 |
| IIP3, compensator off | | | +2.69 dBm | | |
| IIP3 rise | at least 6 dB at tt | | 5.82 dB | | under the limit |
| S21, 2.3 to 2.4 GHz | at least 10 dB | 11.08 dB (ss_hot) | 12.76 dB | 13.42 dB (ff_cold) | RFIN to RFOUT through the buffer |
| S11, 2.3 to 2.4 GHz | at most -6 dB | -11.25 dB (tt) | -11.25 dB | -10.08 dB (ss_cold) | |
| NF at 2.35 GHz | at most 5 dB | 2.41 dB (ff_cold) | 3.13 dB | 4.29 dB (ss_hot) | at OUT, source at 290 K |
| Rollett K, 0.1 to 10 GHz | above 1 | 172 (ff_hot) | 224 | | both EN states, every code |
| b, 0.1 to 10 GHz | above 0 | 0.048 (ff_hot) | 0.066 | | both EN states, every code |
| Supply power | at most 20 mW at tt | | 17.65 mW | | reference current included |
| Ring-down, on over off | at most 1.5 | | 1.04 | 1.07 (ff_cold) | codes 0 and 7 |
| Compensator current, sigma over mean | at most 0.0833 | | 0.022 | | 30 mismatch samples at tt |
| M2 threshold, sigma | reported | | 2.27 mV | | 30 mismatch samples at tt |
| Headroom at code 7 | at least 50 mV (own row) | 54 mV (ss_hot) | 214 mV | | least Vds less Vdsat on the signal path |

![S-parameters at tt](img/s_parameters.png)

S21 and S11 at tt with the chosen code, from the Touchstone file of the sparam bench in the same run.

![Two-tone spectrum at tt](img/two_tone_spectrum.png)

V(OUT) with two tones of -24 dBm at 2.3 and 2.4 GHz, compensator off and on, from the iip3 bench at tt
in the same run. The products at 2.2 and 2.5 GHz fall by about 8 and 15 dB.

## Trim

The compensator current follows I_nom (0.75 + code/14) in steps of 7.1 %, from 1.10 mA at code 0 to
1.73 mA at code 7 at tt (`signoff sim signoff/lna.toml trim_currents --corner tt`). The trim search
runs the two-tone bench at tt for every code and keeps the codes whose IM3 slopes lie within 2.7 to
3.3 for both products. Among those it takes the highest IIP3.

![IIP3 against trim code](img/trim_iip3.png)

IIP3 against code at tt, from doc/trim_search.csv (`make trim`).

## Layout

![Layout of lna_core](img/lna_core_layout.png)

The core is drawn by layout/lna_core.tcl in Magic (`make layout`) inside its own VSS and VDD rings. The
amplifier is on the left, with CIN at the foot, CEX and M1 under M1C in the middle and CCASCODE with
its divider at the top. The compensator stands in the middle, with CC1, CDIV and CTANK over RL2, CC2
right of CTANK, and RD alone in a column right of the compensator row. The bias is on the right. Its
feed row carries the cascodes over their feed devices and RREF at its left end, the two PMOS mirror
rows stand over it, and the NMOS half of the temperature-flat reference sits over the second row.
MSOURCEBUF, at the left end of the second row, takes PFLAT on a Metal4 line under the row, past
MSOURCEFLAT, which stays on PBIAS.
The trim array is at the lower right, where the 35 trim units sit common-centroid in a 7 by 5 array
inside a ring of dummies. The figures below come from `signoff run signoff/lna_core.toml`, which
checks the core on its own at the five corners.

| Check | Result |
|---|---|
| Size | 199 by 199 um (39,601 um2) |
| DRC, the kit's KLayout deck | no violation (density and antenna rules are not run) |
| LVS, Magic and netgen | 84 devices (parallel ones merged) and 44 nets match |
| Extracted wiring capacitance | 1071 fF in all, of which 80 fF touch OUT, 14 fF G and 34 fF S |
| Extracted netlist | 472 devices: 447 MOSFET fingers, 12 resistors and 13 MIM capacitors |
| Compensator current, code 7 over code 0 | 1.3057 (ss_cold) to 1.3530 (ff_hot), 1.3277 at tt, against 1.26 to 1.40 |

The compensator current in the last row is the rise of the supply current over its value with EN low,
with OUT fed from its own source, so that M1's current stays out (bench/trim_span.spice). M3's sink
is not trimmed, so the code moves only M2's share and the ratio sits well under the 35/21 of the
units. Its bounds lie 3.5 % outside the schematic's spread over the corners on either side, and the
layout gives the schematic's figures to four places. With the bit-2 group cut off from its switch
the ratio falls to 1.132 to 1.153, and tests/faults/layout_bit2_drain_via.patch checks that the row
and LVS both catch that.

The compensator's passives that are still being tuned can be resized in the size array alone, since
their wiring follows their sizes: RD up to 100 um as one bar, RL2 up to 40 um, and CC1 and CC2 up to
11 um a side. The square from x = 92 to 101.2 um and y = 134 to 143.2 um is kept free for a capacitor
of up to 8 um a side from drain2 to VSS. DRC and LVS pass with RD at 60 and 76 um and CC2 at 10 and
11 um.

## Not yet covered

signoff/lna.toml does not simulate the extracted core yet, so the electrical figures above are still
those of the schematic with estimated wire loads. The Verilog-A model and its map of IIP3 over the
supply and temperature grid are not built, so the model rows and the mismatch carried to IIP3 are
missing. The plots are drawn by scripts/plot_datasheet.py (`make datasheet`) from the files of
the last `make test`.
