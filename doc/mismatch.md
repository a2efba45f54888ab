# Mismatch runs of the whole converter

The whole transistor ADC at tt (1.8 V, 27 C), with the kit's mismatch models on three fixed
seeds, converting the same 64-sample sine at -1 dBFS near Nyquist as the `adc` bench, with
weights from its own foreground trim (the 32-level calibration record, fitted stage by stage
with the next stage's kick-back step taken apart). These runs use the schematics of every
block, the comparator included (the sign-off's `adc` bench simulates its extracted layout),
and the kit's `tt_mm` section; they are not part of CI.

Made by `make mismatch` on commit 1027652 (the cells of the clean-clone CI run of da0a2c5:
strobes of stages 2-7 in the hold, integration by gear), three seeds side by side, 1,452 s:

    for seed in 11 12 13: python3 benches/adc_bench.py --rate 80e6 --seed $seed

| seed | SNDR (dB) | power (mW) | RTL words unlike the Python sum |
|---|---|---|---|
| 11 | 41.07 | 3.32 | 0 |
| 12 | 42.13 | 3.75 | 0 |
| 13 | 42.17 | 3.65 | 0 |

Stage gains from the calibration fit (kick-aware):

| seed | G1 | G2 | G3 | G4 | G5 | G6 | G7 |
|---|---|---|---|---|---|---|---|
| 11 | 1.717 | 1.749 | 1.747 | 1.747 | 1.749 | 1.753 | 1.776 |
| 12 | 1.717 | 1.757 | 1.744 | 1.754 | 1.748 | 1.753 | 1.729 |
| 13 | 1.719 | 1.754 | 1.744 | 1.749 | 1.745 | 1.761 | 1.727 |

Code-0 hold common mode against VCM (mV), from the code-0 conversions of the calibration record:

| seed | CM1 | CM2 | CM3 | CM4 | CM5 | CM6 | CM7 |
|---|---|---|---|---|---|---|---|
| 11 | -2.6 | 20.5 | 23.4 | 34.7 | 33.1 | 32.6 | 37.0 |
| 12 | 6.7 | 31.1 | 39.6 | 47.3 | 48.2 | 45.5 | 54.9 |
| 13 | 5.1 | 30.6 | 39.1 | 44.2 | 43.8 | 41.9 | 52.6 |

## Failures

Every seed converts and meets 40 dB at tt (41.07-42.17 dB), and every stage holds 1.70-1.9 on
every seed (1.717-1.776). The hold common mode misses its +-25 mV window in 16 of the 21
stages of the three seeds, at +30.6 to +54.9 mV (stages 4-7 of every seed, stages 2 and 3 of
seeds 12 and 13; stage 1 within 7 mV): with the strobes in the hold the later stages' level
sits high, as at tt in the sign-off (failure note, characterisation decks), and mismatch moves
it by a further 10-15 mV from seed to seed (pending, mismatch_hold_cm). An earlier set of these
runs (commit 7a7c68f, strobes on the clock edge, trapezoidal integration) read 41.62-42.48 dB
and hold levels of -42 to +49 mV.

## Stages and comparators on ten seeds

The characterisation decks at tt with the kit's `tt_mm` section on ten fixed seeds, schematic
cells (comparator included), no conversion: the calibration record (32 shuffled levels through
the whole converter, fitted with the next stage's kick-back step taken apart, as the `adc`
bench prints), the deck of the 21 trip points, and the two stage-dynamics decks (each stage
driven alone, loaded by a copy of the next stage). These are the stage and comparator figures
that the model's DNL rows are to read over mismatch. Made by `make mismatch-stages` on commit
a714333 (two seeds at a time, 4,666 s for the ten on 8 cores shared with two other workers'
runs):

    for seed in 21 22 23 24 25 26 27 28 29 30:
        python3 benches/adc_bench.py --rate 80e6 --seed $seed --characterise-only
    python3 doc/mismatch_stages.py build/mismatch_stages/seed*.log

Seeds 21, 22, 23, 24, 25, 26, 27, 28, 29, 30: mean and sample sigma, and the seed furthest out.

| stage | G | D+ (mV) | D- (mV) | code-0 hold level (mV) |
|---|---|---|---|---|
| 1 | 1.7063 +- 0.0048 (28) | 307.8 +- 0.9 (28) | 308.1 +- 1.0 (30) | -18.9 +- 10.8 (24) |
| 2 | 1.7459 +- 0.0041 (23) | 300.7 +- 0.5 (23) | 300.4 +- 0.9 (24) | -20.5 +- 14.3 (24) |
| 3 | 1.7406 +- 0.0033 (28) | 292.0 +- 0.5 (25) | 291.6 +- 0.5 (25) | -0.1 +- 18.0 (24) |
| 4 | 1.7434 +- 0.0035 (21) | 285.2 +- 0.8 (21) | 285.2 +- 0.5 (29) | -12.7 +- 16.9 (24) |
| 5 | 1.7378 +- 0.0026 (30) | 276.9 +- 0.5 (29) | 276.8 +- 0.8 (22) | 3.0 +- 18.0 (24) |
| 6 | 1.7434 +- 0.0053 (21) | 271.0 +- 0.9 (27) | 270.7 +- 0.7 (26) | -13.6 +- 18.2 (24) |
| 7 | 1.7348 +- 0.0029 (29) | 262.4 +- 0.5 (26) | 262.4 +- 0.4 (21) | 20.3 +- 21.4 (24) |

Each stage driven alone (the stage-dynamics decks):

| stage | G alone | h3 (1/V^2) | memory (%) | settling error (%) |
|---|---|---|---|---|
| 1 | 1.7128 +- 0.0082 (22) | -0.236 +- 0.299 (24) | -0.149 +- 0.095 (29) | -0.587 +- 0.383 (30) |
| 2 | 1.7454 +- 0.0118 (27) | 0.003 +- 0.292 (24) | -0.105 +- 0.072 (21) | -0.587 +- 0.194 (24) |
| 3 | 1.7471 +- 0.0058 (23) | 0.005 +- 0.111 (25) | -0.075 +- 0.069 (22) | -0.689 +- 0.331 (29) |
| 4 | 1.7443 +- 0.0097 (29) | 0.058 +- 0.253 (29) | -0.140 +- 0.107 (22) | -0.632 +- 0.281 (21) |
| 5 | 1.7509 +- 0.0067 (21) | -0.009 +- 0.119 (23) | -0.087 +- 0.068 (21) | -0.697 +- 0.286 (22) |
| 6 | 1.7434 +- 0.0128 (30) | 0.177 +- 0.403 (29) | -0.093 +- 0.140 (21) | -0.763 +- 0.378 (22) |
| 7 | 1.7428 +- 0.0050 (27) | -0.018 +- 0.127 (30) | -0.142 +- 0.088 (28) | -0.777 +- 0.356 (22) |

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

Stages 2-7 hold 1.70-1.9 on every seed (1.730-1.752); stage 1 ranges 1.699-1.713 with a sigma
of 0.005, and two of the ten seeds put it under 1.70 (seed 27, 1.6994; seed 28, 1.6987;
pending, mismatch_hold_cm names the stage-1 gain too). Each stage's fit leaves 1.3-2.1 mV of
misfit. The stages driven alone agree with the converter's fit within 0.4% in the mean (stage
1: 1.713 alone, 1.706 in the converter). The DAC steps scatter by 0.4-1.0 mV. The hold level
scatters by 11-21 mV a stage, and over the seeds and stages it spans -42.9 to +60.4 mV: the
+-25 mV window is not held over mismatch (pending, mismatch_hold_cm). The threshold
comparators' trip points scatter by 2.7-6.6 mV, inside the comparator deck's 7.3-7.7 mV sigma
of offset on the schematic, and the flash's by 4.1-9.0 mV.

An earlier set of these records (commit 94b2317, the calibration and trip points only) was
integrated by the trapezoidal rule, where the sign-off integrates by gear (failure note,
characterisation decks): there stage 1 read 1.687-1.764 with a sigma of 0.024 and 5.3-8.5 mV
of misfit. The trip points, whose deck set gear itself, are the same in both sets. The
converter runs at the top of this page were made before that fix too.
