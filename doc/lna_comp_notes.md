# lna_comp

The compensator puts about 54 % of OUT on the gate of M2 through CC1, against CDIV and M2's own gate
capacitance. M2 is a common-source stage with RL2 to VDD, and M3 follows M2's drain. M3 returns M2's
third-order current to OUT through RD and CC2. The return path is mostly capacitive because the
amplifier's own IM3 at OUT lags the cube of the tones by 110 to 130 degrees, so CC2 carries the
injection and RD sets its phase.

M2 is kept weakly nonlinear. Its overdrive is about 0.45 V at tt, and its gate swing at -24 dBm per
tone leaves at least 50 mV of overdrive at the trough at every corner and code, so its IM3 grows at
3 dB/dB and no part of the cycle rectifies. Its third-order term is compressive, which is the sign
that cancels the amplifier's own.

## Ports

| Port | Direction | Description |
|---|---|---|
| OUT | inout | LNA output |
| VG2 | input | gate bias of M2, from the VG2 replica MG2R through RG2 |
| VB3 | input | gate of MSINK, from the sink replica MB3R through the RB3 and CB3 filter |
| EN | input | 1 closes MOFF2 and opens MOFF3 |
| VDD, VSS | supply | |

## Sizes

| Device | Size | Value and reason |
|---|---|---|
| M2 | sg13_lv_nmos 10.4/0.35 um, 4 fingers | 3.6 um^2, 1:1 with MG2R, 0.53 mA at code 3 |
| RL2 | rsil 1/32 um | about 225 ohm, the largest drop that leaves the sink 50 mV at ss_hot and code 7 |
| M3 | sg13_lv_nmos 150/0.5 um, 30 fingers | 0.5 um has a lower threshold than 0.3 um, which lifts source3 |
| MSINK | sg13_lv_nmos 100/0.5 um, 20 fingers | 1.04 mA, 8 times MB3R, low overdrive for headroom |
| RD | rsil 1/30 um | about 213 ohm, same width and orientation as RL2 |
| CC1, CDIV, CC2 | cap_cmim 9.3, 7 and 8.8 um square | 130, 75 and 115 fF |
| RG2 | rppd 0.5/4 um | 2 kohm, so that M2's gate bias settles in about 1 ns |
| MOFF2 | sg13_lv_nmos 40/0.13 um, 8 fingers | opens M2's source with EN low |
| MOFF3 | sg13_lv_pmos 20/0.13 um, 4 fingers | holds source3 at VDD with EN low |

M2 does not have M1's length. A lone device at M1's current density sits near the null of its
third-order term, where the sign of that term changes over the corners, and the two-tone swing makes
it expansive there, which adds to the amplifier's IM3 instead of cancelling it. Holding M2
compressive at ff_cold and code 0 with a 50 mV trough needs an overdrive near 0.3 V at that corner.
At 0.13 um and 3.6 um^2 that costs 2 to 3 mA. At 0.7 um the current is small, but M2's transit
frequency falls to about 6 GHz and the nonlinear gate capacitance carried half of the injected IM3
through CC1, with its own spread over the corners. At 0.35 um M2 needs 0.53 mA, and the gate path
carries under a tenth of the injection.

The sink is not trimmed. M3's own distortion falls as its current rises, and when the code scaled the
sink as well, the two effects cancelled and IIP3 fell with code. MB3R takes its current from PBIAS,
so the sink follows IREF only.

With EN low, VG2 and VB3 are clamped to VSS, MOFF2 opens M2's source and MOFF3 holds source3 at VDD,
so M3 has no gate drive whatever the swing on OUT. With source3 left floating, M3 conducted on the
troughs of the swing coupled through CC2, and the slope with the compensator off read 3.54 at ff_hot.

## Mismatch

The mismatch bench takes the compensator current as the step in supply current that EN makes, in one
sample, at code 5. That step holds M2, M3, the VG2 replica and the PTRIM feed, and it needs no device
name, so the bench runs unchanged on the extracted core. The threshold of M2 is still read from the
device, and that line must move to a schematic-only bench once the core is drawn.

| Quantity, 30 samples at tt and code 5 | Mean | Sigma over mean |
|---|---|---|
| Supply step (icomp_ua) | 2326 uA | 1.26 % |
| M2 and M3 drain currents | 1651 uA | 1.43 % |
| M2 drain current | 609 uA | 2.04 % |

The two device lines come from the same 30 samples, rerun with device probes added.

## Currents against code

From `signoff sim signoff/lna.toml trim_currents --corner tt` (schematic, tt, 1.2 V, 27 C).

| Code | M2 (uA) | MSINK (uA) | VG2 replica (uA) | Sink replica (uA) | Supply (mA) |
|---|---|---|---|---|---|
| 0 | 428 | 1049 | 402 | 117 | 14.56 |
| 1 | 464 | 1047 | 441 | 117 | 14.63 |
| 2 | 499 | 1044 | 479 | 117 | 14.70 |
| 3 | 534 | 1042 | 517 | 117 | 14.77 |
| 4 | 569 | 1039 | 554 | 117 | 14.84 |
| 5 | 603 | 1036 | 592 | 117 | 14.91 |
| 6 | 637 | 1034 | 630 | 117 | 14.98 |
| 7 | 671 | 1031 | 668 | 117 | 15.05 |

With EN low M2 and MSINK carry under 0.1 uA and the supply current is 12.60 mA. Under the -24 dBm
two-tone swing with EN low, M2 peaks at 1.2 uA and M3 at 54 nA (ff_hot, the worst corner).

## Tuning

You tune the compensator at tt with `signoff sim signoff/lna.toml iip3 --corner tt` and the headroom
bench at every corner, in this order, with the code held at 3.

1. Set CC1 so that the headroom bench reads m2_trough_mv near 60 mV at ff_cold. The trough falls
   with the swing at OUT, so a lower gain from RFIN to OUT allows a larger CC1, and IM3 from M2
   grows with the cube of the divider ratio.
2. Set RL2 to the largest length that keeps MSINK at 50 mV or more at ss_hot and code 7 in the
   headroom bench. RL2 scales the injected IM3 in proportion and the injected fundamental only a
   little.
3. Set the injected phase with RD. The phase of the injected against the own IM3 (V(OUT) with the
   compensator on, less off, over off, at 2.2 and 2.5 GHz) should sit near 180 degrees for both
   products.
4. Set the strength with CC2, then run `make trim`. Aim for a ratio of injected to own IM3 of 0.8 at
   code 3, which gives the 7 dB rise, and check gain_loss_db.

The table gives the change of each figure at tt and code 3 for one step of each part, from the
schematic with the present amplifier.

| Part and step | IIP3 on | Ratio, lower and upper | Phase, lower and upper | gain_loss_db | Slopes |
|---|---|---|---|---|---|
| CC2 9.8 um (+24 %) | +1.89 dB | +31 %, +28 % | -3, -5 degrees | +0.11 dB | lower +0.21 |
| CC2 7.8 um (-21 %) | -1.70 dB | -28 %, -25 % | +2, +4 degrees | -0.15 dB | lower -0.04 |
| RD 36 um (+20 %) | -0.34 dB | -6 %, -6 % | -3, -3 degrees | -0.03 dB | lower -0.02 |
| RD 24 um (-20 %) | +0.37 dB | +6 %, +6 % | +3, +3 degrees | +0.03 dB | lower +0.01 |
| RL2 38 um (+19 %) | +0.19 dB | +7 %, +6 % | -4, -4 degrees | +0.08 dB | lower +0.05 |
| RL2 26 um (-19 %) | -0.41 dB | -10 %, -9 % | +4, +4 degrees | -0.11 dB | lower -0.04 |
| CDIV 6 um (-26 %) | +0.68 dB | +12 %, +11 % | -2, -1 degrees | +0.02 dB | lower +0.10 |
| CC1 10.3 um (+23 %) | +0.61 dB | +12 %, +11 % | -3, -3 degrees | +0.06 dB | lower +0.11 |

The nominal point reads +6.93 dBm on and +3.43 dBm off, ratios 0.70 and 0.62 at -174 and
+172 degrees, gain_loss_db 0.69 and slopes 3.29 and 3.18. CC2 also loads OUT with the compensator
off, so it moves IIP3 off as well (+0.52 dB for the larger step). The limits of the other parts come
from the headroom bench: RL2 at 38 um leaves MSINK 35 mV at ss_hot and code 7 (72 mV at 32 um), and
CC1 at 10.3 um or CDIV at 6 um leaves a trough of 52 or 54 mV at ff_cold and code 0 (67 mV
nominal).

## Known limits

The amplifier's own fifth-order term limits the rise at tt. Its IM3 slope with the compensator off is
3.16 on the lower product, and cancelling the third-order term raises that slope, so the trim search
stops at code 3, where the slope is 3.29. The injected to own ratio is then 0.70 and 0.62, and the
rise is 3.50 dB against the 7 dB aimed at. Raising CC2 to 9.8 um gives a ratio of 0.91 and 0.79 and a
rise of 4.87 dB, but the lower slope reads 3.50.

The correction does not yet track temperature. Against tt, the ratio is about 0.55 at ss_hot and
ff_hot, 1.37 at ss_cold and 0.88 at ff_cold, at code 3. M2's third-order term falls with mobility at
105 C, more than the PTAT current and RL2's temperature coefficient make up. The hot corners are
therefore undercompensated, and ss_cold comes close to a null on the lower product (residue 0.06),
while its slope stays at 3.26.

The trim moves IIP3 by about 0.9 dB from code 0 to code 7 at tt, since M2 runs well into strong
inversion, where its third-order term grows slowly with current.

The compensator loads OUT with about 160 fF and 1.2 mS at 2.3 GHz with EN high, and 145 fF and
0.8 mS with EN low, at tt and code 3 (a two-tone source of 0.17 V per tone on OUT alone), so the
output tank must be tuned with it in place.
