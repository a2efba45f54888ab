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
stage 1 of seed 11 (1.693). The hold common mode misses its +-25 mV window in every seed: it
moves by 40-50 mV from seed to seed, so device mismatch (in the tie switches and the
comparators' kick-back) adds to the corner spread of design review L2, and the row stays
pending.
