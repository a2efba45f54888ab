# giantstep-pipeline-adc datasheet

A 7-bit, 80 MS/s pipelined ADC macro in SKY130 for droop telemetry. Seven 1.5-bit stages with
open-loop source-follower residue amplifiers and a 3-bit flash; digital stage weights.
Every figure below is from a simulation of the schematic (no block is drawn yet) and names its
run. None comes from the model or from an extracted layout: neither exists yet.

## Conditions

| parameter | value |
|---|---|
| supply VDDA | 1.71 to 1.89 V |
| temperature | -10 to 100 C |
| sample rate | 80 MS/s (100 MS/s stretch) |
| full scale | 0.351 VDDA differential peak-to-peak (0.63 Vpp at 1.8 V) |
| input common mode | VCM +- 50 mV, VCM = 0.55 VDDA (pin, <= 10 uA) |
| output | DOUT[6:0], offset binary, 64 at 0 V, latency 6 cycles |

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -10 C, res and cap high), ss_hot (ss, 1.71 V,
100 C, res and cap high), ff_hot (ff, 1.89 V, 100 C, res and cap low).

## Block figures

From the CI run of `signoff run signoff/adc.toml` (schematic).

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| comparator offset sigma, 30 seeds (mV) | <= 12 | 9.51 | 8.54 | 9.30 | 10.40 |
| comparator decision at 10 mV (ns) | <= 1.5 | 0.437 | 0.563 | 0.577 | 0.363 |
| stage-1 trip shift, input CM +-50 mV (mV) | <= 10 | | 9.57 | | 4.57 |
| first-stage settling to 0.5% (ns) | <= 5 | 2.61 | 3.15 | 3.88 | 2.04 |
| first-stage code-0 hold common mode (mV) | +-25 | 4.2 | -21.4 | -30.3 | -9.1 |
| hold-phase over quiescent follower current | 0.9-1.1 | 1.011 | 1.010 | 1.002 | 1.011 |
| first-stage residue HD3 at +-0.15 V a side (dBc) | <= -50 | -61.4 | -61.0 | -70.3 | -57.6 |
| memory eps (%) | <= 0.2 | 0.112 | 0.112 | 0.090 | 0.121 |
| bias start-up after the ramp (us) | <= 5 | 0 | 0.33 | 0 | 0 |

A start-up of 0 us means that vg was within 1% of its final value when the ramp ended.

## Whole converter

The whole transistor ADC converts a 64-sample sine at -1 dBFS, f_in = 31/64 f_s, with the
correction logic in Icarus under ngspice's d_cosim. Its weights come from a foreground trim
(a 32-level calibration record through the same converter, fitted stage by stage), since the
LMS engine and the model are not built yet, so these are figures after a foreground trim.

From the CI run of the `adc` bench (`signoff run`, schematic), and of `adc100` at tt.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| SNDR at 80 MS/s (dB) | >= 40 at tt, >= 38 | 41.89 | 41.92 | 41.84 | 43.61 |
| analog supply power (mW) | <= 7 at tt | 3.29 | 2.78 | 3.13 | 4.58 |
| RTL words that differ from the same sum in Python | | 0 | 0 | 0 | 0 |
| SNDR at 100 MS/s (dB), stretch | >= 40 | 42.83 | | | |

The power is the mean VDDA power over the 64 conversion cycles; the correction logic runs in
Icarus and is not in it (its figure will come from the flow). An earlier run of the same bench
outside the sign-off (typical models without the sign-off's gear integration) gave 42.94 dB
and 3.29 mW at tt; the plot below is from that run.

![words at tt](words_tt.png)

The plot shows that run's 64 words beside the ideal ones, computed at the nominal sampling
instant.

## Stage parameters

Gains and code-0 hold common mode against VCM (mV) of each stage, from the calibration fit of
the CI run of the `adc` bench (schematic) at each corner. Row `stage1_gain_low` misses at
ff_hot (1.686 against 1.70) and stands in `signoff/pending`.

| corner | G1 | G2 | G3 | G4 | G5 | G6 | G7 |
|---|---|---|---|---|---|---|---|
| tt | 1.708 | 1.748 | 1.744 | 1.744 | 1.742 | 1.746 | 1.743 |
| ss_cold | 1.735 | 1.780 | 1.776 | 1.779 | 1.778 | 1.779 | 1.780 |
| ss_hot | 1.736 | 1.768 | 1.752 | 1.764 | 1.751 | 1.766 | 1.763 |
| ff_hot | 1.686 | 1.705 | 1.700 | 1.700 | 1.701 | 1.700 | 1.701 |

| corner | CM1 | CM2 | CM3 | CM4 | CM5 | CM6 | CM7 |
|---|---|---|---|---|---|---|---|
| tt | -6.6 | 4.9 | 23.5 | 17.8 | 28.4 | 18.4 | 33.3 |
| ss_cold | 22.2 | 45.0 | 63.0 | 62.6 | 69.0 | 63.3 | 62.1 |
| ss_hot | 10.1 | 21.9 | 42.5 | 37.1 | 49.6 | 39.5 | 47.9 |
| ff_hot | -49.9 | -58.2 | -41.4 | -55.4 | -40.7 | -56.4 | -34.9 |

The hold common mode of the later stages drifts by 15-70 mV in the chain: each stage's sampled
common mode enters its hold level through the DAC slices and the lift capacitor. Only stage 1's
is held to +-25 mV by a row so far (its own deck), and the thresholds of the later stages move
with it; the redundancy absorbs it in these runs.

## Area

Not reported yet: no block is drawn.
