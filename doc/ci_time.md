# CI time

One iip3 transient is the unit of cost. It runs 15 ns with a 1 ps maximum step and reltol of 1e-6 on
the whole LNA (schematic netlists of lna_core and lna_buf, all four leaves as transistors). Run alone
with `ngspice -b` on the deck that `signoff sim signoff/lna.toml iip3 --corner tt` wrote, at tt, it
took 16.7 s of one core while two other simulations shared the 8-core machine.

| Bench | Transients per corner | Corners | Transients |
|---|---|---|---|
| iip3 | 5 (on and off at -30 and -24 dBm, one-tone floor) | 5 | 25 |
| stab | 4 kicks of 12 ns at 1 ps, 1 enable run of 200 ns at 20 ps | 5 | 25 |
| headroom | none (operating point at code 7) | 5 | 0 |
| power | 1 of 20 ns with no signal | tt | 1 |
| fault buffer_sink_width | the power row again | tt | 1 |

CI therefore runs 52 transients, together with the AC sweeps of sparam (16 per corner), one .noise
point per corner and 30 operating points for mismatch. The trim search (`make trim`, 40 transients)
is not part of CI.

The whole of `.ci/run` in a fresh clone with an empty HOME took 2 min 5 s on 8 cores (venv and
package install, 69 tests, and `signoff run signoff/lna.toml` with its fault), well inside the
30-minute aim.
