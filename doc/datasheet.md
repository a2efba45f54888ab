# giantstep-pipeline-adc datasheet

A 7-bit, 80 MS/s pipelined ADC macro in SKY130 for droop telemetry. Seven 1.5-bit stages with
open-loop source-follower residue amplifiers and a 3-bit flash; digital stage weights.
Every figure below is a simulation and names its run. The comparator is drawn, and every
bench of the converter simulates its extracted layout; every other block is simulated as a
schematic with estimated wire loads. The first residue stage is drawn too; its extracted cell
meets the residue HD3 row at every corner but gives 0.79-0.84 of the schematic's residue, and
put back into the converter it makes the converter fail both conversion rows at every corner,
so the converter keeps its schematic; it carries the repaired boot switch. No figure comes from the model, which is not built yet.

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

From the clean-clone CI run of `signoff run signoff/adc.toml` on commit 33b92a7. The
comparator's rows are on its extracted layout, with the stage encoder as a schematic; every
other row is on schematics. The table was made by `python3 doc/datasheet_tables.py VALUES
ROW...` from that run's `spec/values.csv`; a range is the least and greatest value printed at
one corner (one a loop for the phase margin), and the offset is the sigma of 30 mismatch seeds.
The sign-off labels a run "schematic" while any block in it is not drawn, so its netlist column
says schematic here for the comparator's rows too. residue_settling is the time to settle
within 0.5% of the full residue swing (2 x 0.975 of the reference peak-to-peak, 3.1 mV at
1.8 V), decision included. Its deck loads the schematic stage 1 with stage 2's residue network
at code 0, on ideal phases, and represents stage 2's comparators by their input capacitance
(10 fF each), so the kick-back of those comparators, which strobe during stage 1's hold in the
converter, is not in the figure. The drawn stage 1, extracted, with the real stage 2 as its
load, fails the settling row at ss_cold and ss_hot, its negative residues the slow ones, and
meets it at tt and ff_hot.

| row | unit | netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| comparator_offset | mV | schematic | 5.295 | 5.173 | 5.147 | 5.273 |
| comparator_decision | ns | schematic | 0.8036 | 1.092 | 1.066 | 0.6562 |
| threshold_cm | mV | schematic |  | 8.203 |  | 4.023 |
| residue_settling | ns | schematic | 2.995 | 3.783 | 3.835 | 2.495 |
| residue_hd3 | dBc | schematic | -69.89 | -70.1 | -80.59 | -64.91 |
| memory_eps | % | schematic | 0.08399 | 0.1742 | 0.1165 | 0.119 |
| follower_vds_margin | mV | schematic | 536.3 | 526 | 486.3 | 541.2 |
| junction_forward | mV | schematic | 168 | 330.7 | 189.6 | 75.37 |
| follower_current_low |  | schematic | 1.011 | 1.079 | 1.045 | 0.9221 |
| follower_current_high |  | schematic | 1.014 | 1.081 | 1.053 | 0.9287 |
| bias_startup | us | schematic | 0.7945 | 1.385 | 1.25 | 0.5195 |
| loop_stability | deg | schematic | 65.69 to 106.7 | 67.99 to 107.6 | 64.17 to 111.3 | 62.13 to 102.6 |
| device_vgs | V | schematic | 2.017 | 2.032 | 1.961 | 2.085 |
| device_vgd | V | schematic | 2.072 | 2.069 | 1.992 | 2.132 |
| device_vds | V | schematic | 2.081 | 2.019 | 1.986 | 2.14 |
| boot_device_v | V | schematic | 1.883 | 1.81 | 1.794 | 1.949 |

The comparator's offset sigma is 7.3-7.7 mV at every corner on its schematic (30 seeds, run
with `signoff sim --schematic`); the extracted cell draws afresh.

## Device voltages

The kit models its 1.8 V devices for up to 1.95 V between any two terminals. `device_voltage`
drives stage 1 and a real stage 2 (schematic residue cells, extracted comparators, the stage
encoders) from the clock generator, bias generator and ladder, loads stage 2 with 0.35 pF, and
converts fourteen full-swing levels: +-0.48 of full scale and 2, 10 and 30 mV past each stage-1
threshold. It prints the largest V_GS, V_GD and V_DS over every device of both stages (rows
device_vgs, device_vgd and device_vds in the table above), and the largest between two
terminals of a boot switch's devices (XMB*: the lift, keepers, cascodes and the boot
capacitor's switches; row boot_device_v): 1.883 V at tt, 1.810 V at ss_cold, 1.794 V at ss_hot
and 1.949 V at ff_hot in the same run, 1 mV under the limit there (pk lifted 54 mV over VDDA
as ps rises).

The boot switches take the gates of their lift transistors to the boot capacitor's bottom
plate, which is on VSSA until the reset ends and then on the input, and lift the tie and top
gates together; the top-gate pull-down has a VDDA-gated cascode, and an 8 um switch holds the
bottom plate within 0.06-0.08 V of VSSA while the gates lift. Before this repair the lift
devices held 2.45-2.64 V through every sampling phase (design review M1); the planted fault
that puts the old pull-downs back reads 2.52 V on them at tt. What is over 1.95 V now are edges
at the switching instants outside the boot switch: the hold-gate node 0.23-0.31 V under VSSA as
hold falls, the DAC slice plates 0.24-0.25 V under VSSA as the top plates fall, topb 0.25 V
under VSSA at the sampling instant, the stack 0.2 V over VDDA in hold under the top switches
(2.07-2.12 V across them), the follower's gates past the rails (row junction_forward), and at
ff_hot the extracted comparators' latch nodes and a stage-encoder node. These rows stand in
`signoff/pending`. At the crossed corners of 1.89 V and -10 C the boot devices reach 1.973 V
(ss) and 1.954 V (ff) (`doc/crossings.md`). The run also prints the largest gate-to-body
voltage and junction reverse bias (`vgb_max_v`, `vbd_max_v`: 2.50-2.67 V over the four
corners, on the boot switch's NMOS keepers and cascodes, whose gate or drain is lifted while
the body stays on VSSA, as for every bootstrapped NMOS switch); no row holds them.

## Whole converter

The whole transistor ADC converts a 64-sample sine at -1 dBFS, f_in = 31/64 f_s, with 21
extracted comparators and schematic residue stages; the correction logic in Icarus under
ngspice's d_cosim turns the recorded decision bits into words. Its weights come from a foreground trim: a 32-level calibration record through
the same converter, fitted stage by stage, with the step that each next stage's comparators
leave on a residue as they decide (their kick-back) taken apart and folded into that stage's
weights. The LMS engine and the model are not built yet, so these are figures after a
foreground trim. Gains and hold levels are those of the same fit (code-0 conversions for the
hold level). From the clean-clone CI run of commit 33b92a7 (`signoff run` on both
configurations, 1,905 s in all): the calibration record, the trip points and the two 32-sample
halves of the conversion ran first, at most three ngspice runs a bench, and the two
stage-dynamics decks after the calibration; the SNDR scatters by a few tenths of a dB with the
simulator's time points (`doc/bench_times.md`). The strobes of stages 2-7 and the flash rise
2.6 ns after their stage starts sampling, so the residue they kick has settled again when it is
sampled (design review P2).

| row | unit | netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| conversion | dB | schematic | 43.3 | 42.51 | 42.15 | 42.61 |
| conversion_typical | dB | schematic | 43.3 |  |  |  |
| power | mW | schematic | 3.946 |  |  |  |
| rate_100msps | dB | schematic | 41.94 |  |  |  |
| stage1_gain |  | schematic | 1.703 | 1.729 | 1.736 | 1.686 |
| stage2_gain |  | schematic | 1.752 | 1.759 | 1.754 | 1.709 |
| stage3_gain |  | schematic | 1.759 | 1.772 | 1.76 | 1.705 |
| stage4_gain |  | schematic | 1.751 | 1.769 | 1.755 | 1.708 |
| stage5_gain |  | schematic | 1.759 | 1.769 | 1.756 | 1.705 |
| stage6_gain |  | schematic | 1.748 | 1.77 | 1.759 | 1.706 |
| stage7_gain |  | schematic | 1.742 | 1.756 | 1.741 | 1.807 |
| stage1_hold_cm | mV | schematic | -3.41 | 27.68 | 15.29 | -21.23 |
| stage2_hold_cm | mV | schematic | 15.55 | 51.03 | 40.29 | -9.22 |
| stage3_hold_cm | mV | schematic | 21.37 | 60.11 | 46.13 | -5.73 |
| stage4_hold_cm | mV | schematic | 26.05 | 60.31 | 57.33 | -2.21 |
| stage5_hold_cm | mV | schematic | 25.5 | 68.11 | 52.44 | -3.58 |
| stage6_hold_cm | mV | schematic | 24.66 | 63.21 | 53.88 | -7.04 |
| stage7_hold_cm | mV | schematic | 27.64 | 64.25 | 61.86 | -27.19 |

The gains are the fit that takes the next stage's kick-back step apart (`gain{k}`; the plain
fit is printed beside it; a kick-back term that the record cannot tell from the stage's own
codes is left out, design review P4). Stage 1 meets the project's 1.70 at tt, ss_cold and
ss_hot (1.703 to 1.736) and misses it at ff_hot (1.686), above the specification's 1.65;
stages 2-7 hold 1.705-1.807 at every corner. The code-0 hold level is within +-25 mV in stage 1
at tt, ss_hot and ff_hot (+27.7 mV at ss_cold), in stages 2-6 at ff_hot and in stages 2, 3, 6
at tt; elsewhere it sits 25.5-68.1 mV high, and stage 7 sits at -27.2 mV at ff_hot. These stand in
`signoff/pending` (design review L2 and L3). The conversion meets its
rows at every corner.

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
| stage1_residue | 15,269 | zero errors | match (against its drawn-structure netlist) | residue HD3 met at every corner; residue 0.79-0.84 of the schematic's |

From the clean-clone CI run of `signoff run signoff/first_stage.toml` (commit 33b92a7; SIGNOFF
PASS), each drawn cell alone on its extracted layout, loaded by the schematic stage 2:

| row | unit | netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| drawn_comparator_decision | ns | layout | 0.8036 | 1.092 | 1.066 | 0.6562 |
| drawn_residue_hd3 | dBc | layout | -67.78 | -65.38 | -76.31 | -72.12 |

The comparator's input and threshold pairs are interdigitated in common centroid with dummies
at the row ends, and its latch pairs are matched units. The first residue stage is placed by
function: each side, mirrored about the phase drivers at the centre, runs from its boot devices
and switches through its DAC slices and flying-capacitor switches to its follower, with C_L
straight above the follower (gate nets 1.75 fF off their own plates, against 2). Its sampling,
DAC, lift and level-shift capacitors come from one 5.24 fF MIM unit in common centroid with
dummies, and its NMOS followers sit in one deep n-well; its phase and boot drivers are sized
for the wire they drive, and each side's sampling columns lie over its own half of the array.
It meets the residue HD3 row at every corner on extraction, but its extracted residue is
0.228-0.252 V where the schematic's is 0.30 V (0.235-0.256 V with the old boot switch): with the
old boot switch, the drawn stage 1 in the converter's `stage_gain` deck gave a gain of 1.45 at tt and its hold level 0.27 V low, from the capacitor
array's own plate metal on the stack's nodes (`signoff sim` runs of the extracted cell;
`doc/failures.md`, residue stage layout); a residue common mode that low moves stage 2's
thresholds (design review R2). Put back into the converter (the whole `adc` cell with this cell
and the comparators extracted), it makes the converter fail both conversion rows at every
corner, which is why the converter keeps the schematic of this cell; its settling is under
the block figures above. A second cut, with C_b sampled against the other side's input and t
pulled down by a capacitor of its own, held gain 1.725-1.885 extracted over the four corners,
but on its schematic with the
drawn wiring it lowered stage 1's follower current to 0.76 of the replica's at ff_hot and left
40 mV of output offset at code 0; it is not adopted (`doc/failures.md`). The drawn cell carries the
repaired boot switch with 330 fF boot capacitors, since about 29 fF a side of wiring on the lifted
gates takes gate drive from the ties (at 250 fF its HD3 row read -40.4 dBc at ss_cold), and a
21 fF XCT. With the drawn stage 1 in `device_voltage` (a copy of `signoff/adc.toml` naming its
layout; `signoff sim` at tt, ss_cold and ff_hot, commit d595f9b) its boot devices reach 1.89, 1.82
and 1.99 V, over 1.95 V at ff_hot, where topb rises 0.1 V over VDDA as the gates lift, and its
topb inverter's PMOS 2.04, 1.94 and 2.13 V, as in the schematic cell (`signoff/pending`,
drawn_boot_switch; `doc/failures.md`, residue stage layout).

![comparator layout](comparator_layout.png)

![stage1_residue layout](stage1_residue_layout.png)

## Crossed corners and mismatch

Each block's shortest bench at seven crossed corners is in `doc/crossings.md`, and the whole
converter on three mismatch seeds at tt in `doc/mismatch.md` (41.6-42.5 dB, schematic), with
the stage gains, DAC steps, hold levels and trip points on ten seeds (`make mismatch-stages`).
