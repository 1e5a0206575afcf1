# CI time

One iip3 transient is the unit of cost. It runs 15 ns with a 1 ps maximum step and reltol of 1e-6 on
the whole LNA, now with the extracted lna_core (447 MOSFET fingers and 1071 fF of wiring
capacitance) and the lna_buf netlist. In the `signoff run signoff/lna.toml` of `make test`, each of
the five transients at tt took 2 to 2.5 minutes of one core (about 11.5 minutes for the corner),
while the other corners and a run of the crossings shared the 8-core machine. On the schematic
netlists the whole corner took about 80 s in the tuning runs of this change, with fewer jobs beside
it.

| Bench | Transients per corner | Corners | Transients |
|---|---|---|---|
| iip3 | 5 (on and off at -30 and -24 dBm, one-tone floor) | 5 | 25 |
| stab | 4 kicks of 12 ns at 1 ps, 1 enable run of 200 ns at 20 ps | 5 | 25 |
| headroom | 2 (codes 7 and 0, 15 ns at 2 ps) | 5 | 10 |
| power | 1 of 20 ns with no signal | tt | 1 |
| fault buffer_sink_width | the power row again | tt | 1 |

CI therefore runs 62 transients, together with the AC sweeps of sparam (16 per corner), one .noise
point per corner and 30 operating points for mismatch. The trim search (`make trim`, 40 transients)
and the crossings (`make crossings`, 42 transients) are not part of CI.

`signoff run signoff/lna.toml` took 14 minutes in `make test` (826 s for its rows). The whole of
`.ci/run` in a fresh clone with an empty HOME took 11 min 23 s on 8 cores (venv and package install, 109
tests, `signoff run` on both configurations with their faults), inside the 30-minute aim.
