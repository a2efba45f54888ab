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

From the clean-clone CI run of `signoff run signoff/adc.toml` on commit da0a2c5 (the block
cells are those of commit 626a880, whose run printed the same figures). The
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
hold level). From the clean-clone CI run of commit da0a2c5 (`signoff run` on both
configurations, 3,052 s in all): the calibration record, the trip points and the two 32-sample
halves of the conversion ran first, at most three ngspice runs a bench, and the two
stage-dynamics decks after the calibration; the SNDR scatters by a few tenths of a dB with the
simulator's time points (`doc/bench_times.md`). The strobes of stages 2-7 and the flash rise
2.6 ns after their stage starts sampling, so the residue they kick has settled again when it is
sampled (design review P2).

| row | unit | netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| conversion | dB | schematic | 41.73 | 41.59 | 41.68 | 42.86 |
| conversion_typical | dB | schematic | 41.73 |  |  |  |
| power | mW | schematic | 3.912 |  |  |  |
| rate_100msps | dB | schematic | 42.85 |  |  |  |
| stage1_gain |  | schematic | 1.699 | 1.732 | 1.733 | 1.681 |
| stage2_gain |  | schematic | 1.751 | 1.77 | 1.754 | 1.709 |
| stage3_gain |  | schematic | 1.75 | 1.782 | 1.757 | 1.706 |
| stage4_gain |  | schematic | 1.749 | 1.782 | 1.762 | 1.709 |
| stage5_gain |  | schematic | 1.748 | 1.779 | 1.761 | 1.708 |
| stage6_gain |  | schematic | 1.748 | 1.781 | 1.758 | 1.712 |
| stage7_gain |  | schematic | 1.738 | 1.767 | 1.748 | 1.796 |
| stage1_hold_cm | mV | schematic | 2.15 | 20.88 | 12.5 | -6.58 |
| stage2_hold_cm | mV | schematic | 23.94 | 43.15 | 35.76 | 13.07 |
| stage3_hold_cm | mV | schematic | 31.39 | 55.23 | 42.7 | 20 |
| stage4_hold_cm | mV | schematic | 37.3 | 51.62 | 52.55 | 24.94 |
| stage5_hold_cm | mV | schematic | 36.46 | 57.5 | 48.81 | 24.72 |
| stage6_hold_cm | mV | schematic | 35.12 | 62.53 | 50.05 | 20.95 |
| stage7_hold_cm | mV | schematic | 38 | 57.11 | 57.87 | -0.63 |

The gains are the fit that takes the next stage's kick-back step apart (`gain{k}`; the plain
fit is printed beside it). Stage 1 misses the project's 1.70 at tt (1.699) and ff_hot (1.681),
above the specification's 1.65; stages 2-7 hold 1.706-1.796 at every corner (at ff_hot they
read 1.57-1.63 before the strobes moved). The code-0 hold level now sits within +-25 mV at
ff_hot in every stage, where the next stage's kick had pulled it down by 25-45 mV, but 20-63 mV
high in stages 2-7 at tt, ss_cold and ss_hot: both stand in `signoff/pending` (design review
L2 and L3). The conversion meets its rows at every corner.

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

From the clean-clone CI run of `signoff run signoff/first_stage.toml` (commit da0a2c5; SIGNOFF
PASS, the same figures as commit 626a880's run), each drawn cell alone on its extracted layout:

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
`doc/failures.md`, residue stage layout). The converter keeps the schematic of this cell. A
second cut, with C_b sampled against the other side's input and t pulled down by a capacitor of
its own, held gain 1.725-1.885 extracted over the four corners, but on its schematic with the
drawn wiring it lowered stage 1's follower current to 0.76 of the replica's at ff_hot and left
40 mV of output offset at code 0; it is not adopted (`doc/failures.md`).

![comparator layout](comparator_layout.png)

![stage1_residue layout](stage1_residue_layout.png)

## Crossed corners and mismatch

Each block's shortest bench at seven crossed corners is in `doc/crossings.md`, and the whole
converter on three mismatch seeds at tt in `doc/mismatch.md` (41.6-42.5 dB, schematic), with
the stage gains, DAC steps, hold levels and trip points on ten seeds (`make mismatch-stages`).
