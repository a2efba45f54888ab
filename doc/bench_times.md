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

With the drawn comparator extracted (21 of them in the converter) the conversion takes about a
third longer. From the clean-clone CI run of commit 00885f3 (`signoff run` on both
configurations, 8 cores; for its first 40 minutes three `make mismatch` conversions and one
other whole-ADC run shared the machine, so the calibration and trip-point times are about
1.8 times those of an idle machine):

| run | corner | calibrate, points / s | trip_points, points / s | convert, points / s |
|---|---|---|---|---|
| `adc` | tt | 9,718 / 1,376 | 5,660 / 581 | 33,868 / 2,561 |
| `adc` | ss_cold | 9,440 / 1,383 | 5,412 / 585 | 35,502 / 2,704 |
| `adc` | ss_hot | 8,914 / 1,304 | 5,235 / 574 | 31,958 / 2,284 |
| `adc` | ff_hot | 9,528 / 1,324 | 5,679 / 593 | 31,585 / 2,335 |
| `adc100` | tt | 8,671 / 1,090 | 5,660 / 464 | 31,917 / 2,311 |
| `adc` by `signoff sim` outside CI, the bias generator before its loop repairs, a lightly loaded machine | ff_hot | 9,503 / 750 | 5,679 / 212 | 31,563 / 2,602 |

That CI run took 4,855 s (81 minutes) from `make test` to its end, under the 120-minute limit
and over the plan's 75; `signoff/adc.toml`'s spec check took 4,621 s of it and
`signoff/first_stage.toml` ran beside it. The longest whole-ADC bench (ss_cold) took 68 minutes against its 75-minute limit in that run,
and about 56 minutes on a machine without the extra runs; the plan's 40 minutes a corner needs
the characterisation decks that replace the calibration record (design review L7, pending).

The first cut of the residue stages (295 devices a stage) took about 3 s a simulated ns; the
second cut (109 devices) about 1.5 s. The parsing of the kit is fast only with the sign-off's
start-up settings (`ngbehavior=hsa`): without them, expanding the kit's subcircuits took 217 s
of a 326 s run. KLU halves the transient time of the whole converter against the default
sparse solver.
