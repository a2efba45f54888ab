# Bench run times

Times of the long benches on one thread, with the accepted time points of each transient, as
the whole-ADC bench prints them (`calibrate_points`, `calibrate_seconds`, `convert_points`,
`convert_seconds`, `trip_points_points`, `trip_points_seconds`). The calibration and the
trip-point decks run side by side as two ngspice processes; the conversion follows them.

| run | corner | deck | accepted points | seconds |
|---|---|---|---|---|
| `benches/adc_bench.py` outside the sign-off (second-cut cells) | tt | calibrate, 20 conversions | 5,289 | 455 |
| same | tt | trip_points | 5,920 | 187 |
| same | tt | convert, 64 samples | 26,543 | 2,044 |
| CI run of `signoff run` (8 cores shared by five such benches) | tt | calibrate, 32 conversions | | 786 |
| same | tt | convert | | 1,954 |
| same | ss_hot | calibrate / convert | | 730 / 1,880 |
| same | ff_hot | calibrate / convert | | 759 / 1,754 |
| same, `adc100` | tt | convert | | 1,887 |

A whole-ADC bench took about 47 minutes a corner in the CI run, against the plan's 50.

The first cut of the residue stages (295 devices a stage) took about 3 s a simulated ns; the
second cut (109 devices) about 1.5 s. The parsing of the kit is fast only with the sign-off's
start-up settings (`ngbehavior=hsa`): without them, expanding the kit's subcircuits took 217 s
of a 326 s run. KLU halves the transient time of the whole converter against the default
sparse solver.
