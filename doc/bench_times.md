# Bench run times

Times of the long benches on one thread, with the accepted time points of each transient, as
the whole-ADC bench prints them (`NAME_points`, `NAME_seconds` for each of its decks).

## Clean-clone CI runs with the characterisation decks

- Commit 626a880 (six ngspice processes a whole-ADC bench): exit 2 after 2,971 s. The
  `first_stage.toml` configuration passed (SIGNOFF PASS); in `adc.toml` every block deck ran,
  but the calibration deck of every `adc` corner was killed by the machine (exit code -9, out of
  memory: 28 ngspice runs of about 1 GB on 24 GB) about 45 minutes in, so no converter figure
  was read. The bench now runs at most four ngspice processes at once (failure note, whole
  converter and its bench).
- Commit ecb6468 (four at once): 26 ngspice runs with the block decks and 22.7 of 24 GB in use
  30 minutes in, and the machine stalled; the run was stopped after 29 minutes, before any
  converter figure, so its result is not known. The bench now runs at most three at once.
- Commit 7d44b60 (three at once): the clean-clone CI run that the project's landing check
  makes passed in 2,989 s (50 minutes). Only its verdict and time were kept, not its figures or
  its per-deck times.
- Commit da0a2c5 (three at once; strobes of stages 2-7 in the hold): exit 0 after 3,052 s (51
  minutes) from the start of .ci/run, `signoff/adc.toml`'s spec check 2,894 s of it. At most 18
  ngspice runs and 19.7 of 24 GB in use. Seconds of each deck (one thread each, 8 cores shared by
  the five whole-ADC benches and the block decks):

| bench | corner | calibrate | trip_points | dynamics_odd | dynamics_even | convert_a | convert_b |
|---|---|---|---|---|---|---|---|
| `adc` | tt | 1,911 | 501 | 718 | 558 | 2,002 | 1,802 |
| `adc` | ss_cold | 1,861 | 461 | 744 | 546 | 1,972 | 1,835 |
| `adc` | ss_hot | 1,723 | 446 | 777 | 598 | 1,829 | 1,739 |
| `adc` | ff_hot | 1,837 | 484 | 726 | 529 | 1,935 | 1,752 |
| `adc100` | tt | 1,764 | 484 | | | 1,855 | 1,665 |

  With three decks at once the longest path of an `adc` bench is the calibration and then the
  odd dynamics deck, or the trip points and then the second conversion part: about 44 minutes
  a corner, over the plan's 40 and under the bench's 75-minute limit.

- Commit b529226 (the boot switches repaired, `device_voltage` added): exit 0 after 3,440 s (57
  minutes) from the start of .ci/run on a clean clone with an empty HOME, `signoff/adc.toml`'s
  spec check 3,251 s of it and its faults 172 s. Seconds of each deck of the whole-ADC bench
  (one thread each, 8 cores shared as above):

| bench | corner | calibrate | trip_points | dynamics_odd | dynamics_even | convert_a | convert_b |
|---|---|---|---|---|---|---|---|
| `adc` | tt | 2,104 | 569 | 790 | 581 | 2,213 | 1,906 |
| `adc` | ss_cold | 2,065 | 563 | 777 | 599 | 2,169 | 1,959 |
| `adc` | ss_hot | 1,909 | 546 | 841 | 648 | 2,016 | 1,816 |
| `adc` | ff_hot | 1,993 | 557 | 776 | 594 | 2,084 | 1,854 |
| `adc100` | tt | 1,913 | 504 | | | 1,980 | 1,779 |

  The longest path of an `adc` bench, the calibration and then the odd dynamics deck, is about
  48 minutes a corner. `device_voltage` took 7.8 minutes at tt in this run (deck and post
  script) and writes a 170 MB rawfile a corner, which its post script reads.

- Commit 33b92a7 (the 8 um bottom-plate hold, the boot row and its fault, the stage fit that
  leaves out a kick-back term it cannot tell apart): exit 0 after 1,905 s (32 minutes) from the
  start of .ci/run on a clean clone with an empty HOME, `signoff/adc.toml`'s spec check 1,732 s
  of it and its faults 162 s (three faults, `device_voltage` among them). Every deck ran in
  about half the seconds of the run before, with the same decks and cells but for the bottom
  plate's hold; the machine's load from outside the run was not recorded. Seconds of each deck
  of the whole-ADC bench:

| bench | corner | calibrate | trip_points | dynamics_odd | dynamics_even | convert_a | convert_b |
|---|---|---|---|---|---|---|---|
| `adc` | tt | 1,116 | 287 | 502 | 356 | 1,167 | 1,089 |
| `adc` | ss_cold | 1,075 | 276 | 518 | 353 | 1,145 | 1,056 |
| `adc` | ss_hot | 1,014 | 266 | 512 | 381 | 1,052 | 975 |
| `adc` | ff_hot | 1,072 | 261 | 495 | 368 | 1,106 | 1,020 |
| `adc100` | tt | 1,026 | 269 | | | 1,124 | 1,022 |

  The longest path of an `adc` bench, the calibration and then the odd dynamics deck, was about
  27 minutes a corner here.

- Commit 59237d7 (documents only since 33b92a7; the same figures): exit 0 after 2,256 s (38
  minutes), `signoff/adc.toml`'s spec check 2,066 s of it and its faults 179 s. Seconds of each
  deck of the whole-ADC bench (one thread each, so CPU seconds too; 8 cores shared by the five
  whole-ADC benches and the block decks):

| bench | corner | calibrate | trip_points | dynamics_odd | dynamics_even | convert_a | convert_b |
|---|---|---|---|---|---|---|---|
| `adc` | tt | 1,424 | 309 | 523 | 384 | 1,508 | 1,392 |
| `adc` | ss_cold | 1,420 | 323 | 522 | 368 | 1,474 | 1,338 |
| `adc` | ss_hot | 1,269 | 293 | 590 | 399 | 1,401 | 1,295 |
| `adc` | ff_hot | 1,382 | 326 | 515 | 389 | 1,438 | 1,322 |
| `adc100` | tt | 1,336 | 319 | | | 1,441 | 1,299 |

  The longest path of an `adc` bench, the calibration and then the odd dynamics deck, was about
  32 minutes a corner in this run.

## Whole-ADC bench with the characterisation decks

Six ngspice decks: the four characterisation decks (the calibration record, the 21 trip
points, and the two stage-dynamics decks, odd and even stages under test) and the conversion's
two parts; at most three run at once (the dynamics decks start as the trip
points and the calibration finish). The times below are from a run with all six at once,
`signoff sim signoff/adc.toml adc --corner tt` (extracted comparators), on 8 cores shared with
three other benches' runs (load average 10-17):

| deck | accepted points | seconds |
|---|---|---|
| calibrate, 32 conversions | 9,718 | 1,540 |
| trip_points | 5,660 | 580 |
| dynamics_odd, stages 1, 3, 5, 7 under test, 30 cycles | 7,485 | 1,211 |
| dynamics_even, stages 2, 4, 6 under test, 30 cycles | 7,463 | 996 |
| convert_a, 43 cycles | 10,089 | 1,594 |
| convert_b, 43 cycles | 10,078 | 1,583 |

The bench took 27 minutes from start to its figures. The dynamics decks are off the critical
path, but they add about 40% to the bench's CPU time. `make characterise` (the four decks alone,
typical models, schematic cells) took 12 minutes on the same shared machine: calibrate 707 s,
trip points 262 s, dynamics 540 and 377 s.

## Whole-ADC bench, before the dynamics decks

Four ngspice processes run side by side: the calibration record (32 levels through the whole
converter), the 21 trip points, and the 64-sample conversion in two parts of 32 samples
(`convert_a`, `convert_b`), each part with its own four warm cycles and seven cycles of logic
latency. The transistor decks carry no logic: the correction logic in Icarus under d_cosim then
runs on each part's recorded decision bits in a logic-only ngspice deck (about 1 s a part),
with the weights fitted from the calibration.

| run | corner | deck | accepted points | seconds |
|---|---|---|---|---|
| `signoff sim signoff/adc.toml adc --corner tt` (extracted comparators; layout and extraction runs sharing the same 8 cores) | tt | calibrate, 32 conversions | 9,718 | 758 |
| same | tt | trip_points | 5,660 | 206 |
| same | tt | convert_a, 43 cycles | 10,089 | 805 |
| same | tt | convert_b, 43 cycles | 10,078 | 791 |

The bench took 14 minutes from start to its figures. In the clean-clone CI run of commit
94b2317 (`signoff run` on both configurations, 8 cores; the first 13 minutes shared with one
`make mismatch-stages` seed, two ngspice runs), the five whole-ADC benches ran together with
the block decks, about 20 ngspice runs on 8 cores:

| run | corner | calibrate, s | trip_points, s | convert_a, s | convert_b, s | bench, min |
|---|---|---|---|---|---|---|
| `adc` | tt | 1,992 | 685 | 2,037 | 2,016 | 34 |
| `adc` | ss_cold | 1,973 | 697 | 2,044 | 2,051 | 34 |
| `adc` | ss_hot | 1,848 | 656 | 1,982 | 1,943 | 33 |
| `adc` | ff_hot | 1,883 | 684 | 1,912 | 1,926 | 32 |
| `adc100` | tt | 1,830 | 654 | 1,861 | 1,838 | 31 |

That CI run took 2,684 s (45 minutes) from `make test` to its end, with `signoff/adc.toml`'s
spec check 2,461 s of it: under the plan's 75 minutes, and every whole-ADC bench under its 40.
A second clean-clone CI run, on commit 6a98bc3 (two refactors after it: the layout script's
mirroring, the bench's replay reading each part's record once), took 2,578 s on an otherwise
idle machine and printed the same figures. With the logic in the transistor deck, a
12-cycle piece of the same conversion took 5,391 accepted points and 379 s; without it,
2,807 points and 224 s (runs by hand on copies of the CI's tt deck, four at once): the logic's
output bridges set breakpoints that nearly double the points. Its SNDR at tt is 41.24 dB where
the single record with the logic inside gave 42.07 dB in the CI run of commit 00885f3: 9 of the
64 words differ by one LSB, from stage-6 and stage-7 decisions near their thresholds that move
with the time points (stage 7 sees about 24 times the first stage's input error); the
calibration and the weights are identical. A third run of the first part with the time step
held under 40 ps (15,436 points) differs from the part with the logic in 3 of its 32 words and
from the part without it in 4: neither record is closer to the finer one, so the words scatter
by one LSB with the time points and the SNDR by a few tenths of a dB either way (ss_cold: 42.39
dB against 41.74 in the single record).

## Earlier structure

Until the CI run of commit 00885f3 the calibration and the trip-point decks ran side by side
as two ngspice processes, and one 64-sample conversion with the logic inside followed them.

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
and about 56 minutes on a machine without the extra runs. The next CI run of that structure,
on the project's CI machine, ended with exit code 2 after 5,384 s: a whole-ADC bench there went
past its 75-minute limit, and a bench that times out fails. The structure above replaced it.

The first cut of the residue stages (295 devices a stage) took about 3 s a simulated ns; the
second cut (109 devices) about 1.5 s. The parsing of the kit is fast only with the sign-off's
start-up settings (`ngbehavior=hsa`): without them, expanding the kit's subcircuits took 217 s
of a 326 s run. KLU halves the transient time of the whole converter against the default
sparse solver.
