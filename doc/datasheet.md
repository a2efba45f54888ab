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

| figure | limit | tt |
|---|---|---|
| SNDR (dB), `benches/adc_bench.py` outside the sign-off | >= 40 | 42.94 |
| analog supply power (mW), same run | <= 7 | 3.29 |
| RTL words that differ from the same sum in Python | 0 | 0 |

![words at tt](words_tt.png)

The plot shows that run's 64 words beside the ideal ones, computed at the nominal sampling
instant.

## Stage parameters at tt

From the calibration fit of the same run (`benches/adc_bench.py`, tt, schematic).

| stage | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| gain | 1.721 | 1.768 | 1.765 | 1.762 | 1.743 | 1.758 | 1.766 |
| D+ (mV) | 304.4 | 299.7 | 291.6 | 285.7 | 274.1 | 270.3 | 264.3 |
| D- (mV) | 304.4 | 302.3 | 293.6 | 284.6 | 273.7 | 270.5 | 264.7 |
| hold CM - VCM (mV) | 1.7 | 16.5 | 37.1 | 31.9 | 43.5 | 33.2 | 49.2 |

The hold common mode of the later stages drifts up by 15-50 mV in the chain: each stage's
sampled common mode enters its hold level through the DAC slices. Only stage 1's is held to
+-25 mV by a row so far.

## Area

Not reported yet: no block is drawn.
