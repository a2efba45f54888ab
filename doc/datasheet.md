# giantstep-pipeline-adc datasheet

A 7-bit, 80 MS/s pipelined ADC macro in SKY130 for droop telemetry. Seven 1.5-bit stages with
open-loop source-follower residue amplifiers and a 3-bit flash; digital stage weights.
Every figure below is a simulation and names its run. The comparator is drawn, and every
bench of the converter simulates its extracted layout; every other block is simulated as a
schematic with estimated wire loads. The first residue stage is drawn too; its extracted cell
meets the residue HD3 row at every corner but gives 0.78-0.85 of the schematic's residue, so the
converter keeps its schematic. No figure comes from the model, which is not built yet.

## Conditions

| parameter | value |
|---|---|
| supply VDDA | 1.71 to 1.89 V |
| temperature | -10 to 100 C |
| sample rate | 80 MS/s (100 MS/s stretch) |
| full scale | 0.351 VDDA differential peak-to-peak (0.63 Vpp at 1.8 V) |
| input common mode | VCM +- 50 mV, VCM = 0.55 VDDA (buffered pin, 10 uA moves it under 1.4 mV) |
| output | DOUT[6:0], offset binary, 64 at 0 V, latency 6 cycles |

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -10 C, res and cap high), ss_hot (ss, 1.71 V,
100 C, res and cap high), ff_hot (ff, 1.89 V, 100 C, res and cap low).

## Block figures

From the clean-clone CI run of `signoff run signoff/adc.toml` on commit 626a880, whose block
decks all ran (its whole-ADC benches were stopped by the machine's memory; see below). The
comparator's rows are on its extracted layout, with the stage encoder as a schematic; every
other row is on schematics. The table was made by `python3 doc/datasheet_tables.py VALUES
ROW...` from that run's `spec/values.csv`; a range is the least and greatest value printed at
one corner (one a loop for the phase margin), and the offset is the sigma of 30 mismatch seeds.
The sign-off labels a run "schematic" while any block in it is not drawn, so its netlist column
says schematic here for the comparator's rows too.

| row | unit | netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| comparator_offset | mV | schematic | 5.295 | 5.173 | 5.147 | 5.273 |
| comparator_decision | ns | schematic | 0.8036 | 1.092 | 1.066 | 0.6562 |
| threshold_cm | mV | schematic |  | 8.203 |  | 4.023 |
| residue_settling | ns | schematic | 2.875 | 3.615 | 3.915 | 2.392 |
| residue_hd3 | dBc | schematic | -64.47 | -58.68 | -70.3 | -63.07 |
| memory_eps | % | schematic | 0.1049 | 0.1013 | 0.07307 | 0.1135 |
| follower_vds_margin | mV | schematic | 532.8 | 533.9 | 493.5 | 526.9 |
| junction_forward | mV | schematic | 263.9 | 310.1 | 255.2 | 197.6 |
| follower_current_low |  | schematic | 1.01 | 1.074 | 1.043 | 0.9268 |
| follower_current_high |  | schematic | 1.015 | 1.076 | 1.048 | 0.9332 |
| bias_startup | us | schematic | 0.7945 | 1.385 | 1.25 | 0.5195 |
| loop_stability | deg | schematic | 65.69 to 106.7 | 67.99 to 107.6 | 64.17 to 111.3 | 62.13 to 102.6 |

The comparator's offset sigma is 7.3-7.7 mV at every corner on its schematic (30 seeds, run
with `signoff sim --schematic`); the extracted cell draws afresh.

## Whole converter

The whole transistor ADC converts a 64-sample sine at -1 dBFS, f_in = 31/64 f_s, with 21
extracted comparators and schematic residue stages; the correction logic in Icarus under
ngspice's d_cosim turns the recorded decision bits into words. Its weights come from a foreground trim: a 32-level calibration record through
the same converter, fitted stage by stage, with the step that each next stage's comparators
leave on a residue as they decide (their kick-back) taken apart and folded into that stage's
weights. The LMS engine and the model are not built yet, so these are figures after a
foreground trim. Gains and hold levels are those of the same fit (code-0 conversions for the
hold level). From the clean-clone CI run of commit 94b2317, the last one whose whole-ADC benches
ran to the end (before the delayed gate phase, the bias generator of design review P1 and the
kick-aware gain fit; with those, `signoff sim signoff/adc.toml adc --corner tt` on commit f7005b4
gave 41.44 dB, 3.85 mW and stage gains 1.713-1.758): the calibration record, the trip
points and the two 32-sample halves of the conversion ran side by side, 31-34 minutes a corner
in that run; the SNDR scatters by a few tenths of a dB with the simulator's time points
(`doc/bench_times.md`).

| row | unit | netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| conversion | dB | schematic | 41.24 | 42.39 | 42.53 | 41.42 |
| conversion_typical | dB | schematic | 41.24 |  |  |  |
| power | mW | schematic | 3.832 |  |  |  |
| rate_100msps | dB | schematic | 41.83 |  |  |  |
| stage1_gain |  | schematic | 1.68 | 1.729 | 1.71 | 1.617 |
| stage2_gain |  | schematic | 1.682 | 1.747 | 1.68 | 1.626 |
| stage3_gain |  | schematic | 1.705 | 1.747 | 1.727 | 1.712 |
| stage4_gain |  | schematic | 1.674 | 1.737 | 1.645 | 1.629 |
| stage5_gain |  | schematic | 1.702 | 1.762 | 1.725 | 1.725 |
| stage6_gain |  | schematic | 1.662 | 1.749 | 1.647 | 1.631 |
| stage7_gain |  | schematic | 1.734 | 1.766 | 1.754 | 1.801 |
| stage1_hold_cm | mV | schematic | -35.26 | 5.29 | -12.65 | -71.19 |
| stage2_hold_cm | mV | schematic | -34.57 | 19.03 | -11.66 | -76.8 |
| stage3_hold_cm | mV | schematic | -20.21 | 33.43 | 6.46 | -72.95 |
| stage4_hold_cm | mV | schematic | -27.89 | 29.75 | -0.22 | -78.23 |
| stage5_hold_cm | mV | schematic | -18.29 | 45.54 | 10.43 | -76.23 |
| stage6_hold_cm | mV | schematic | -29.16 | 34.5 | -2.3 | -84.81 |
| stage7_hold_cm | mV | schematic | 14.62 | 54.96 | 34.82 | -17.78 |

The gains in this table are the plain fit of that run, which lumps the next stage's kick-back
step into the gain; the same records fitted with the step apart give 1.709-1.801 at tt, ss_cold
and ss_hot and 1.574-1.670 for stages 1, 2, 4 and 6 at ff_hot (`doc/failures.md`,
characterisation decks). Stages 1, 2, 4 and 6 miss the project's 1.70 at ff_hot (and the
specification's 1.65, stages 2, 4 and 6), and every stage's code-0 hold level misses its +-25 mV
window at some corner: both
stand in `signoff/pending` (design review L2 and L3, and the comparator's kick-back in
`doc/failures.md`). The conversion meets its rows at every corner.

## Bias generator and VCM buffer

The bias generator's three regulation loops and the VCM buffer's loop, broken at each output
by Tian's injection at a 0 V probe with the loads of seven stages (vbn with the flying
capacitors' averaged load, design review P1), at tt (`loop_stability`, schematic, in the
clean-clone CI run of commit 626a880); `doc/plot_loops.py` draws it from that bench's output.

![loop gains at tt](bias_loops_tt.png)

## Drawn cells

| cell | area (um2) | DRC | LVS | extracted |
|---|---|---|---|---|
| comparator | 880 | zero errors | match | meets its rows at every corner |
| stage1_residue | 14,299 | zero errors | match (against its drawn-structure netlist) | residue HD3 met at every corner; residue 0.78-0.85 of the schematic's |

From the clean-clone CI run of `signoff run signoff/first_stage.toml` (commit 626a880; SIGNOFF
PASS), each drawn cell alone on its extracted layout:

| row | unit | netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| drawn_comparator_decision | ns | layout | 0.8036 | 1.092 | 1.066 | 0.6562 |
| drawn_residue_hd3 | dBc | layout | -69.27 | -67.85 | -66.02 | -63.55 |

The comparator's input and threshold pairs are interdigitated in common centroid with dummies
at the row ends, and its latch pairs are matched units. The first residue stage is placed by
function: each side, mirrored about the phase drivers at the centre, runs from its boot devices
and switches through its DAC slices and flying-capacitor switches to its follower, with C_L
straight above the follower (gate nets 1.75 fF off their own plates, against 2). Its sampling,
DAC, lift and level-shift capacitors come from one 5.24 fF MIM unit in common centroid with
dummies, and its NMOS followers sit in one deep n-well; its phase and boot drivers are sized
for the wire they drive, and each side's sampling columns lie over its own half of the array.
It meets the residue HD3 row at every corner on extraction, but its extracted residue is
0.235-0.256 V where the schematic's is 0.30 V: with the drawn stage 1 in the converter's
`stage_gain` deck its gain is 1.45 at tt and its hold level 0.27 V low, from the capacitor
array's own plate metal on the stack's nodes (`signoff sim` runs of the extracted cell;
`doc/failures.md`, residue stage layout). The converter keeps the schematic of this cell.

![comparator layout](comparator_layout.png)

![stage1_residue layout](stage1_residue_layout.png)

## Crossed corners and mismatch

Each block's shortest bench at seven crossed corners is in `doc/crossings.md`, and the whole
converter on three mismatch seeds at tt in `doc/mismatch.md` (41.6-42.5 dB, schematic), with
the stage gains, DAC steps, hold levels and trip points on ten seeds (`make mismatch-stages`).
