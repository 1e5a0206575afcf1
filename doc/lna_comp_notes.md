# lna_comp

The compensator puts about 92 % of OUT on the gate of M2 through CC1, against CDIV and M2's own gate
capacitance. M2 is a common-source stage with RL2 to VDD, and M3 follows M2's drain. M3 returns M2's
third-order current to OUT through RD and CC2. The return path is mostly capacitive because the
LNA's IM3 at OUT lags the cube of the fundamentals by 75 to 90 degrees at 2.2 and 2.5 GHz. A resistive
return meets it about 60 degrees off, so CC2 carries the injection and RD sets its phase. MOFF2 opens
M2's source when EN is low, so that the OUT swing cannot turn M2 on while VG2 sits at VSS.

## Ports

| Port | Direction | Description |
|---|---|---|
| OUT | inout | LNA output |
| VG2 | input | gate bias of M2, from the VG2 replica in lna_bias through RG2 |
| VB3 | input | gate of MSINK, a separately filtered copy of VG2 |
| EN | input | 1 closes MOFF2 |
| VDD, VSS | supply | |

## Sizes

| Device | Size | Value |
|---|---|---|
| M2 | sg13_lv_nmos 13.84/0.26 um, 4 fingers | 3.6 um^2, twice the VG2 replica |
| MSINK | sg13_lv_nmos 13.84/0.26 um, 4 fingers | same fingers as M2 |
| M3 | sg13_lv_nmos 100/0.3 um, 20 fingers | |
| MOFF2 | sg13_lv_nmos 40/0.13 um, 8 fingers | a few ohms in M2's source |
| RL2 | rsil 1/15 um | 113 ohm |
| RD | rsil 1/30 um | 213 ohm, same width and orientation as RL2 |
| CC1, CDIV, CC2 | cap_cmim 24, 5 and 7 um square | 868, 38 and 75 fF |
| RG2 | rppd 0.5/4 um | 2 kohm, so that M2's gate bias settles in about 2 ns |

## Currents against code

From `signoff sim signoff/lna.toml trim_currents --corner tt` (schematic, tt, 1.2 V, 27 C).

| Code | M2 (uA) | MSINK (uA) | VG2 replica (uA) | Supply (mA) |
|---|---|---|---|---|
| 0 | 564 | 540 | 263 | 13.90 |
| 1 | 610 | 586 | 287 | 14.02 |
| 2 | 655 | 632 | 312 | 14.13 |
| 3 | 700 | 678 | 337 | 14.25 |
| 4 | 745 | 724 | 362 | 14.36 |
| 5 | 789 | 769 | 387 | 14.48 |
| 6 | 832 | 814 | 411 | 14.59 |
| 7 | 875 | 859 | 436 | 14.70 |

With EN low M2 and MSINK carry a few nA and the supply current is 12.48 mA. M2 runs about 7 % above
twice its replica's current because its drain sits at 1.1 V against the replica's 0.6 V.

## Known limits

The two-tone peak at M2's gate is about 0.4 V at -24 dBm, more than its 0.3 V overdrive, because a
smaller swing did not give enough injected IM3 against the fundamental loading of OUT. M2's own higher
orders then depend on the corner, so the IM3 slope with the compensator on leaves 2.5 to 3.5 at ff_cold
and ff_hot (doc/failures.md). With the code chosen at tt (7, the top of the range) the rise at tt is
5.82 dB. RG2 must stay small: with 65 kohm the gate bias took about 60 ns to settle, longer than the
iip3 bench's record, and the swing on M2's gate capacitance pulled its mean down by a power-dependent
amount.
