# Mismatch runs of the whole converter

The whole transistor ADC at tt (1.8 V, 27 C), with the kit's mismatch models on three fixed
seeds, converting the same 64-sample sine at -1 dBFS near Nyquist as the `adc` bench, with
weights from its own foreground trim (the 32-level calibration record, fitted stage by stage
with the next stage's kick-back step taken apart). These runs use the schematics of every
block, the comparator included (the sign-off's `adc` bench simulates its extracted layout),
and the kit's `tt_mm` section; they are not part of CI.

Made by `make mismatch` on commit 7a7c68f, whose cells are those of this release:

    for seed in 11 12 13: python3 benches/adc_bench.py --rate 80e6 --seed $seed

| seed | SNDR (dB) | power (mW) | RTL words unlike the Python sum |
|---|---|---|---|
| 11 | 41.82 | 3.56 | 0 |
| 12 | 41.62 | 3.79 | 0 |
| 13 | 42.48 | 3.70 | 0 |

Stage gains from the calibration fit:

| seed | G1 | G2 | G3 | G4 | G5 | G6 | G7 |
|---|---|---|---|---|---|---|---|
| 11 | 1.693 | 1.723 | 1.723 | 1.738 | 1.728 | 1.730 | 1.750 |
| 12 | 1.707 | 1.731 | 1.734 | 1.727 | 1.730 | 1.733 | 1.743 |
| 13 | 1.703 | 1.717 | 1.733 | 1.733 | 1.731 | 1.727 | 1.747 |

Code-0 hold common mode against VCM (mV), from the code-0 conversions of the calibration record:

| seed | CM1 | CM2 | CM3 | CM4 | CM5 | CM6 | CM7 |
|---|---|---|---|---|---|---|---|
| 11 | -42.3 | -40.2 | -31.3 | -33.4 | -23.5 | -35.6 | -7.8 |
| 12 | -1.7 | 1.9 | 26.3 | 15.4 | 35.2 | 18.1 | 49.3 |
| 13 | -7.7 | 3.2 | 29.6 | 21.4 | 29.4 | 19.7 | 43.1 |

## Failures

Every seed converts and meets 40 dB at tt. The stage gains miss the project's 1.70 only in
stage 1 of seed 11 (1.693, from the plain fit of that time, which lumps the next stage's kick-back into the gain; those records were not kept). The hold common mode misses its +-25 mV window in every seed: it
moves by 40-50 mV from seed to seed, so device mismatch (in the tie switches and the
comparators' kick-back) adds to the corner spread of design review L2, and the row stays
pending.

## Stages and comparators on ten seeds

The calibration record (32 shuffled levels through the whole converter) and the deck of the 21
trip points, at tt with the kit's `tt_mm` section on ten fixed seeds, schematic cells
(comparator included); no conversion. These are the stage and comparator figures that the
model's DNL rows are to read over mismatch. Records made by `make mismatch-stages` on commit
94b2317, the same cells as the `adc` bench's (three seeds at a time; each seed's calibration
took 780-800 s and its trip points 360-380 s):

    for seed in 21 22 23 24 25 26 27 28 29 30:
        python3 benches/adc_bench.py --rate 80e6 --seed $seed --stages-only

The stage table below is the same records fitted again with the fit that the `adc` bench now
prints, which takes the step of the next stage's kick-back apart from the stage's gain (the
trip points are those runs' own):

    for seed in 21 22 23 24 25 26 27 28 29 30:
        python3 benches/characterise.py --refit build/adc_run/tt_seed$seed > refit/seed$seed.log
        grep '^trip_' build/mismatch_stages/seed$seed.log >> refit/seed$seed.log
    python3 doc/mismatch_stages.py refit/seed*.log

(The option `--stages-only` is now `--characterise-only`, and it runs the two stage-dynamics
decks too; these records were made before they existed.)

Seeds 21, 22, 23, 24, 25, 26, 27, 28, 29, 30: mean and sample sigma, and the seed furthest out.

| stage | G | D+ (mV) | D- (mV) | code-0 hold level (mV) |
|---|---|---|---|---|
| 1 | 1.7181 +- 0.0235 (27) | 307.2 +- 3.7 (27) | 306.1 +- 4.4 (27) | -13.0 +- 11.8 (24) |
| 2 | 1.7608 +- 0.0100 (30) | 301.1 +- 2.0 (27) | 300.6 +- 1.8 (30) | -9.3 +- 13.9 (21) |
| 3 | 1.7523 +- 0.0113 (24) | 292.2 +- 1.9 (26) | 291.9 +- 1.8 (26) | 16.1 +- 16.5 (21) |
| 4 | 1.7517 +- 0.0113 (28) | 284.9 +- 2.1 (28) | 285.0 +- 2.0 (28) | 3.9 +- 17.0 (21) |
| 5 | 1.7469 +- 0.0122 (24) | 277.0 +- 1.5 (24) | 276.7 +- 1.6 (24) | 20.2 +- 19.2 (24) |
| 6 | 1.7548 +- 0.0123 (23) | 271.6 +- 2.5 (23) | 271.2 +- 2.3 (23) | 3.4 +- 18.8 (21) |
| 7 | 1.7479 +- 0.0071 (24) | 262.6 +- 0.8 (29) | 262.8 +- 0.8 (30) | 36.6 +- 23.1 (21) |

| comparator | trip point (mV) | sigma (mV) | seed furthest out |
|---|---|---|---|
| t1u | 83.0 | 2.70 | 28 |
| t1l | -80.9 | 5.88 | 22 |
| t2u | 77.1 | 4.08 | 27 |
| t2l | -82.4 | 5.62 | 29 |
| t3u | 78.8 | 3.45 | 21 |
| t3l | -76.5 | 6.23 | 26 |
| t4u | 71.5 | 6.62 | 24 |
| t4l | -74.0 | 5.94 | 29 |
| t5u | 74.8 | 6.28 | 22 |
| t5l | -71.8 | 6.32 | 30 |
| t6u | 72.2 | 5.59 | 22 |
| t6l | -72.1 | 5.86 | 24 |
| t7u | 70.3 | 4.95 | 28 |
| t7l | -67.9 | 3.48 | 25 |
| f1 | -212.1 | 6.90 | 21 |
| f2 | -135.8 | 6.61 | 24 |
| f3 | -64.6 | 4.05 | 21 |
| f4 | 5.9 | 4.05 | 25 |
| f5 | 71.3 | 5.93 | 22 |
| f6 | 141.7 | 7.34 | 22 |
| f7 | 214.6 | 9.01 | 23 |

Stages 2-7 hold 1.70-1.9 on every seed; stage 1 ranges 1.687-1.764 with a sigma of 0.024, and
two of the ten seeds put it under 1.70 (seed 25, 1.687; seed 28, 1.695; pending,
mismatch_hold_cm names the stage-1 gain too); its fit leaves 5.3-8.5 mV of misfit on these
records, against 1.6 mV with the extracted comparators at tt in the sign-off. The plain fit
(the next stage's kick-back lumped into the gain) had put every stage 0.01-0.03 lower. The DAC
steps scatter by 1.5-4.4 mV, and the
hold level by 12-23 mV a stage about a mean that climbs from -13 mV at stage 1 to +37 mV at
stage 7: the +-25 mV window is not held over mismatch (pending, mismatch_hold_cm). The
threshold comparators' trip points scatter by 2.7-6.6 mV, inside the comparator deck's 7.3-7.7
mV sigma of offset on the schematic, and the flash's by 4.1-9.0 mV.
