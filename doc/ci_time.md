# CI time

One iip3 transient is the unit of cost. It runs 15 ns with a 1 ps maximum step and reltol of 1e-6 on
the whole LNA, now with the extracted lna_core (447 MOSFET fingers and 1071 fF of wiring
capacitance) and the lna_buf netlist. In the `signoff run signoff/lna.toml` of `make test`, each of
the five transients at tt took 2 to 2.5 minutes of one core (about 11.5 minutes for the corner),
while the other corners and a run of the crossings shared the 8-core machine. On the schematic
netlists the whole corner took about 80 s in the tuning runs of this change, with fewer jobs beside
it.

## Model against transistors

The model bench times both sides in one run. In the `make test` of `.ci/run` on a clean clone of
commit 4257ce2, the tt corner gave these times, each on one core while the other corners and benches
shared the 8-core machine.

| Side | Work | Time |
|---|---|---|
| Model, compensator on at code 3 | transistor operating point and AC, DC and AC sweeps of 50 devices, fit, gain check, two-tone runs at -30 and -24 dBm and the floor run | 23.3 s |
| Model, compensator off | the same without the floor run | 19.0 s |
| Transistors, both states | the five transients of the iip3 deck | 529.9 s |

One IIP3 point with the compensator on therefore takes 23 s on the model, fit included, against about
320 s on the transistors (three of the five transients), some 14 times less. The other corners gave 42
to 58 s for the model's two states against 498 to 551 s for the transistors. The model_grid bench fits
9 grid points at a corner in about 2.5 minutes (the time between its first fit folder and its log,
152 s at tt and 164 s at ff_hot).

## Transients in CI

| Bench | Transients per corner | Corners | Transients |
|---|---|---|---|
| iip3 | 5 (on and off at -30 and -24 dBm, one-tone floor) | 5 | 25 |
| model, transistor side | 5, the iip3 deck again beside the model | 5 | 25 |
| model, model side | 5 on the model | 5 | 25 |
| model_grid | 3 on the model at each of 9 grid points | 5 | 135 |
| stab | 4 kicks of 12 ns at 1 ps, 1 enable run of 200 ns at 20 ps | 5 | 25 |
| headroom | 2 (codes 7 and 0, 15 ns at 2 ps) | 5 | 10 |
| power | 1 of 20 ns with no signal | tt | 1 |
| fault buffer_sink_width | the power row again | tt | 1 |
| fault bias_stub_rail | the model_grid row again on the faulted core | 5 | 135 |

CI therefore runs 87 transients on the transistors and 295 on the model, together with the AC sweeps of
sparam (16 per corner), one .noise point per corner, 30 operating points for mismatch, and the model's
DC and AC sweeps at every fit. The trim search (`make trim`, 40 transients), the crossings
(`make crossings`, 42 transients) and the model's records (`make map`, `make mismatch-iip3` and
`make sweep`) are not part of CI.

## Whole CI

`signoff run signoff/lna.toml` spent 1102 s on its rows and 346 s on its two faults in that run. The
whole of `.ci/run` in the clean clone, with an empty HOME, took 1515 s (25 min 15 s) on 8 cores (venv
and package install, 172 tests, `signoff run` on both configurations with their faults), inside the
30-minute aim.
