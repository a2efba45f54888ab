# Crossed corners

The locked corners pair slow devices with low supply and fast devices with high supply. The
crossed corners below pull process, supply, temperature and the passives apart. They are
defined in `benches/crossings.toml`, which includes nothing locked and is not part of CI; its
rows repeat the specification's limits so that a miss shows. Every figure is a simulation of the
schematic (the comparator's layout is not used here).

| corner | process | VDDA | temperature | res, cap |
|---|---|---|---|---|
| ss_hv_cold | ss | 1.89 V | -10 C | nominal |
| ff_lv_hot | ff | 1.71 V | 100 C | nominal |
| ff_hv_cold | ff | 1.89 V | -10 C | nominal |
| ss_rc_low | ss | 1.8 V | 27 C | low |
| ff_rc_high | ff | 1.8 V | 27 C | high |
| sf_lv_cold | sf | 1.71 V | -10 C | nominal |
| fs_lv_cold | fs | 1.71 V | -10 C | nominal |

Made by `make crossings`, which runs

    signoff sim benches/crossings.toml comparator_decision stage_gain residue_settling \
        bias_startup loop_stability ladder_taps clock_phases -j 2 \
        --corner ss_hv_cold,ff_lv_hot,ff_hv_cold,ss_rc_low,ff_rc_high,sf_lv_cold,fs_lv_cold \
        --out build/crossings

on commit 3ba42ce: the comparator of 61bc097, the bias generator and ladder of 52ae011, and the
residue stages, flash, encoder and clock generator of f69819e, which are the cells of this
release.

## Results

| figure, limit | ss_hv_cold | ff_lv_hot | ff_hv_cold | ss_rc_low | ff_rc_high | sf_lv_cold | fs_lv_cold |
|---|---|---|---|---|---|---|---|
| comparator decision (ns), <= 1.5 | 0.541 | 0.500 | 0.391 | 0.614 | 0.439 | 0.578 | 0.595 |
| stage-1 gain, 1.65-1.9 | 1.613 | 1.720 | 1.740 | 1.732 | 1.754 | 1.745 | 1.742 |
| stage-7 gain, 1.65-1.9 | 1.748 | 1.710 | 1.716 | 1.720 | 1.740 | 1.732 | 1.733 |
| residue settling (ns), <= 5 | 3.44 | 3.42 | 2.70 | 3.17 | 3.51 | 4.05 | 2.79 |
| hold common mode (mV), +-25 | -9.4 | +9.6 | +39.3 | -47.8 | +39.8 | -11.3 | -22.8 |
| follower current ratio, 0.9-1.1 | 1.015 | 1.008 | 1.038 | 1.001 | 1.031 | 1.019 | 1.001 |
| bias start-up (us), <= 5 | 0.76 | 0.86 | 0.78 | 0.47 | 1.21 | 0.77 | 0.78 |
| least phase margin (deg), >= 45 | 59.8 | 62.4 | 62.5 | 60.6 | 64.1 | 66.8 | 61.5 |
| threshold tap kick (mV), <= 2 | 1.49 | 1.35 | 1.49 | 1.60 | 1.27 | 1.35 | 1.35 |
| largest bias regulation error (mV) | +1.7 | +1.7 | -1.1 | +3.7 | -1.3 | +9.4 | +3.0 |
| VCM with 10 uA drawn (mV) | -0.56 | -0.87 | -0.56 | -0.68 | -0.71 | -1.38 | -0.62 |
| VCM with 10 uA pushed in (mV) | +0.69 | +1.16 | +0.70 | +0.80 | +0.97 | +1.31 | +0.85 |
| least phase gap (ns) | 0.392 | 0.323 | 0.285 | 0.402 | 0.325 | 0.449 | 0.378 |
| bias and ladder power (uW) | 454 | 389 | 437 | 503 | 356 | 369 | 353 |

The bias regulation error is the largest of the vg, vbn, vb (stacks loaded and idle) and VCM
buffer errors that `loop_stability` prints. The VCM rows are from `bias_startup`, against VCM
with no load. The power is that of the bias generator and the ladder together; its budget of
0.5 mW holds at 1.8 V and 27 C (419 uW at tt), and ss_rc_low draws 503 uW.

## Misses

- **Stage-1 gain at ss_hv_cold: 1.613, under 1.65.** The same bench gives its code-0 hold level
  (`hold_cm1_mv`) as +103 mV there, so the stage's followers sit far from their quiescent point
  at slow devices with a high supply. This belongs to the residue stages.
- **Code-0 hold common mode at ff_hv_cold (+39.3 mV), ff_rc_high (+39.8 mV) and ss_rc_low
  (-47.8 mV).** The bias generator holds its targets at these corners (errors under 4 mV), so the
  spread comes from the stage's hold level over corners (design review L2). This belongs to the
  residue stages together with the vb target of the bias generator.

The comparator, the clock generator, the ladder and the bias generator work and meet their rows
at every crossed corner. The vb loop's largest regulation error is +9.4 mV at sf_lv_cold, from
the systematic offset of its first stage.

## Follower current and headroom

The follower-current row of the crossings read `residue_settling`'s hold-to-sampling ratio of
the same follower until that deck moved to reading the stage's supply; it now reads
`follower_headroom`, against the bias replica scaled by the width ratio (design review L5), as
the locked corners do. Run on commit 1d9098c (the bias generator with the vbn loop of design
review P1, the residue stages with the delayed gate phase, and `follower_headroom` starting its
capacitors at the bias generator's own operating point at each corner):

    signoff sim benches/crossings.toml follower_headroom -j 2 \
        --corner ss_hv_cold,ff_lv_hot,ff_hv_cold,ss_rc_low,ff_rc_high,sf_lv_cold,fs_lv_cold \
        --out build/crossings_fh2

| figure, limit | ss_hv_cold | ff_lv_hot | ff_hv_cold | ss_rc_low | ff_rc_high | sf_lv_cold | fs_lv_cold |
|---|---|---|---|---|---|---|---|
| follower current over replica, least, >= 0.9 | 1.077 | 0.943 | 0.935 | 1.056 | 0.944 | 0.999 | 1.054 |
| follower current over replica, largest, <= 1.1 | 1.080 | 0.947 | 0.945 | 1.060 | 0.951 | 1.004 | 1.058 |
| least V_DS - V_DSAT (mV), >= 50 | 588 | 460 | 551 | 570 | 494 | 511 | 536 |
| junction forward (mV), <= 250 | 282 | 240 | 266 | 233 | 289 | 314 | 291 |

The follower current and headroom rows are met at every crossed corner. An earlier run on
commit a3dc844 (old bias generator, the deck's capacitors started from a V_batt fitted at tt)
read 0.15 of the replica's at ss_hv_cold and 0.65 at ff_hv_cold: that was the deck's start,
0.3-0.4 V off the bias generator's own V_batt there, not the circuit. junction_forward misses
at five of the seven corners, as at the locked ones (`signoff/pending`, adc:spec:junction_forward).

## Stage gain again

`stage_gain` started its flying capacitors from a V_batt fitted at tt as well; it now starts them
at the bias generator's own operating point at each corner. Run on commit ef7df68:

    signoff sim benches/crossings.toml stage_gain -j 2 \
        --corner ss_hv_cold,ff_lv_hot,ff_hv_cold,ss_rc_low,ff_rc_high,sf_lv_cold,fs_lv_cold \
        --out build/crossings_sg

| figure, limit | ss_hv_cold | ff_lv_hot | ff_hv_cold | ss_rc_low | ff_rc_high | sf_lv_cold | fs_lv_cold |
|---|---|---|---|---|---|---|---|
| stage-1 gain, 1.65-1.9 | 1.764 | 1.721 | 1.737 | 1.732 | 1.759 | 1.746 | 1.742 |
| stage-7 gain, 1.65-1.9 | 1.746 | 1.712 | 1.714 | 1.720 | 1.743 | 1.733 | 1.733 |
| stage-1 code-0 hold level (mV), this deck | +7.0 | +30.0 | +59.8 | -34.5 | +66.9 | +9.5 | -8.2 |

The stage-1 gain of 1.613 at ss_hv_cold in the table above was the deck's start, not the
circuit: every crossed corner now holds 1.72-1.76. The hold level in this deck still spreads
over 101 mV (the hold common-mode rows of the table above come from `residue_settling`, which
was not run again).

## Device voltages

`device_voltage` (stage 1 and a real stage 2 with the clock generator, fourteen full-swing
conversions, every device of both stages) at the seven crossed corners, run on the boot switches
of commit 0a77296 (bottom-plate hold 8 um) with

    signoff sim benches/crossings.toml device_voltage -j 4 --corner CORNERS --out build/crossings_dv

| figure (V), limit 1.95 | ss_hv_cold | ff_lv_hot | ff_hv_cold | ss_rc_low | ff_rc_high | sf_lv_cold | fs_lv_cold |
|---|---|---|---|---|---|---|---|
| largest V_GS | 2.126 | 1.900 | 2.096 | 2.018 | 2.035 | 1.950 | 1.984 |
| largest V_GD | 2.169 | 1.950 | 2.162 | 2.062 | 2.071 | 1.989 | 2.014 |
| largest V_DS | 2.198 | 1.955 | 2.163 | 2.112 | 2.076 | 2.024 | 1.977 |
| largest on a boot switch device | 1.973 | 1.764 | 1.954 | 1.889 | 1.862 | 1.799 | 1.793 |

Before the repair the boot switches held 2.6-2.7 V for the whole sampling phase at ss_hv_cold;
with the 4 um bottom-plate hold of commit 4ac2f7d their devices still reached 2.14 V there. At
the two 1.89 V crossings they now miss by 4 mV (ff_hv_cold, pk lifted over VDDA as ps rises,
across XMBP14) and 23 mV (ss_hv_cold, XMBP16: as the reset ends and pt falls, its fall through
XMBP9's overlap takes the floating top gate and the cascode node 0.08 V under VSSA before the
lift). Over 1.95 V on the other devices are edges past the rails: the hold-gate node and the DAC
slice plates under VSSA, topb under VSSA at the sampling instant, the stack over VDDA in hold,
and the comparators' latch nodes (`doc/failures.md`, boot switches and the devices' voltage
range). The worst crossing is ss_hv_cold, the highest supply with the slowest devices.
