# lna_comp design notes

The compensator takes about 92 % of OUT onto the gate of M2 (CC1 against CDIV and the gate of M2). M2 is a
common-source stage with RL2 to VDD. M3 follows the drain of M2 and returns the product through RD and CC2
into OUT. The injection path is mostly capacitive. At 2.2 and 2.5 GHz the LNA's IM3 at OUT lags the cube of
the fundamentals by 75 to 90 degrees, so a resistive return (RD alone) meets it about 60 degrees off and
gives about 1 dB of rise. CC2 supplies that lead, and RD trims the phase.

## Ports

| Port | Direction | Description |
|---|---|---|
| OUT | inout | LNA output node |
| VG2 | input | gate bias of M2, from the diode replica through RG2 |
| VB3 | input | gate of MSINK, a separately filtered copy of the same voltage |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Sizes and currents

| Device | Size | Value at tt, 27 °C |
|---|---|---|
| M2 | sg13_lv_nmos 13.84/0.26 µm, ng=4 (3.6 µm²) | 0.784 mA, Vgs 0.633 V, Vov 0.30 V, g3 −2.5 mA/V³ |
| MSINK | sg13_lv_nmos 13.84/0.26 µm, ng=4 | 0.703 mA |
| M3 | sg13_lv_nmos 100/0.3 µm, ng=20 | Vgs 0.48 V |
| RL2 | rsil 1/13 µm | 98 Ω, 77 mV drop |
| RD | rsil 1/40 µm | 284 Ω |
| CC1, CDIV, CC2 | cap_cmim 24×24, 5×5, 7×7 µm | 868 fF, 38 fF, 75 fF |
| RG2 | rhigh 0.5/20 µm | 65 kΩ |

The block draws 1.49 mA at nominal, 1.15 mA at code 0 and 1.82 mA at code 7.

## Bias block interface

The VG2 replica is `XMREP VG2 VG2 VSS VSS sg13_lv_nmos w=6.92u l=0.26u ng=2 m=1` (1.8 µm²). You must feed it
I_rep = 0.35 mA · (0.75 + code/14) · (T + 273.15)/300.15, which gives 0.263, 0.350 and 0.438 mA at 27 °C for
code 0, nominal and code 7. Note that M2 runs 12 % above twice the replica current because its Vds is 1.12 V
against the replica's 0.63 V. Both taps were modelled as 20 kΩ and 10 pF in the testbench.

## Results

Every figure comes from the schematic netlist in place of the prototype, with the prototype amplifier and
buffer, 200 fF and 30 fF on OUT, at the nominal current unless stated. IIP3 takes the lower fundamental and
the larger IM3 product. Run names are those of the testbench.

| Quantity | Target | Result | Run |
|---|---|---|---|
| IIP3 on, −30 / −24 dBm | | +6.06 / +5.63 dBm | S |
| IIP3 off (EN = 0), −30 / −24 dBm | | −0.96 / −3.20 dBm | Soff |
| Rise over EN = 0 | ≥ 6 dB | 7.0 / 8.8 dB | S, Soff |
| IM3 slope on, 2.2 / 2.5 GHz | 2.7 to 3.3 | 3.14 / 3.19 | S |
| Codes 3 and 4, IIP3 at −30 / −24 dBm | | +5.94 / +5.34, +6.14 / +5.91 dBm | K3, K4 |
| Gain to OUT on, off, amplifier alone | loss ≤ 1.5 dB | 20.8, 21.6, 20.4 dB | S, Soff |
| Gain −0.7 dB: IIP3 on, rise, slopes | | +6.87 / +6.56 dBm, 6.7 / 8.3 dB, 3.10 / 3.16 | G2.62 |
| Gain +0.7 dB: IIP3 on, rise, slopes | | +5.18 / +4.35 dBm, 7.4 / 9.1 dB, 3.27 / 3.36 | G3.5 |
| Vds − vdss at ss, 1.08 V, code 7, PTAT, 105 °C | ≥ 50 mV | MSINK 59, M3 462, M2 556 mV | headroom |
| Vds − vdss at ss, 1.08 V, code 7, PTAT, −40 °C | ≥ 50 mV | MSINK 255, M3 477, M2 788 mV | headroom |
| Ring-down τ off, codes 0, nominal, 7 | ratio ≤ 1.5 | 307, 288, 290, 291 ps, ratio 0.95 | stab |

## Known limits

The peak two-tone swing at the gate of M2 is 0.41 V at −24 dBm, 1.4 times its overdrive, and about 0.2 V at
−30 dBm. With the block off the IM3 slope is 3.75 to 3.81, so the compensator must overcorrect slightly at
−30 dBm and compress towards −24 dBm to bring the slope under 3.3. Smaller swings (larger CDIV) left the
slope between 3.4 and 4.4.

The block's capacitance pulls the output tank, which resonates near 2.8 GHz without it, towards the band.
With EN = 0 the gain rises by 1.2 dB and the LNA's own IIP3 falls by about 2 to 3 dB, so the rise over the
amplifier alone is only 5.0 and 5.6 dB. The tank should be retuned with the block in place.

The drop on RL2 is held to 77 mV by MSINK's margin at ss and 105 °C, which is the weakest figure. Because
CC2 dominates the injection impedance, RL2's temperature coefficient is only partly matched by RD. IIP3 at
the corners, noise, S-parameters and the full code sweep have not been run. At +0.7 dB of gain the 2.5 GHz
slope is 3.36.
