# giantstep-pipeline-adc

A 7-bit, 80 MS/s pipelined ADC hard macro in SKY130 (sky130A, 1.8 V devices) that digitises a
processor's core supply for droop telemetry. Seven 1.5-bit stages and a 3-bit flash convert a
0.6 Vpp differential input. Each stage samples onto two MIM capacitors in parallel and stacks
them in series for a gain just under two; an open-loop push-pull source follower buffers the
stacked result into the next stage. The stage weights are digital: the correction logic forms
y = sum w_j x_j from each stage's decision pair and the flash code, and rounds it to DOUT[6:0].
The weights are found once at production test (a sign-data LMS engine; until it is built the
whole-ADC bench sets them from its own characterisation decks, a foreground trim).

```
 VINP,VINN -> bootstrap -> STAGE1 -> STAGE2 -> ... -> STAGE7 -> FLASH3
  (0.6 Vpp    switches     | residue | residue         |          |
   diff)                   | 2 comp  | 2 comp          |          |
                           v         v                 v          v
                        dp1,dm1   dp2,dm2    ...    dp7,dm7    f[7:1] (thermometer, latched)
                           +---------+--------+--------+----------+
 CLK -> clock_gen -> p1, p2, resets, strobes          | adc_correct (SystemVerilog)
 bias_gen -> vg, vbp/vbn, vb                          |  align -> weighted sum -> round -> DOUT[6:0]
 ladder   -> VCM pin, threshold taps                  |  weights from the trim
```

Circuits are hand-written SPICE for ngspice 45, one block a file in `cells/`; the logic is
synthesisable SystemVerilog in `rtl/`. The benches are plain ngspice decks in `benches/`, and
the whole-ADC bench (`benches/adc_bench.py`) runs the transistor converter, records its decision
bits, and runs the correction logic in Icarus Verilog through ngspice's d_cosim on those bits, so
the 7-bit words come out of an ngspice run.

## Sign-off

The project's sign-off is `signoff` (on PATH), a tool the project needs. It judges two
configurations: `signoff/adc.toml` holds every row of the specification at every corner, with
the drawn comparator simulated from its extracted layout, and `signoff/first_stage.toml` holds
the drawn cells of the first stage (DRC, LVS, extraction and one row on each cell alone). The
last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that all that failed is listed in `signoff/pending`, the list of figures not yet met and parts
not yet built, which CI prints.

## Use

| command | what it does |
|---|---|
| `make test` | what CI runs: builds the logic and the layout, runs the unit tests, `signoff run` on both configurations, prints `signoff/pending` |
| `make layout` | draws the first stage's cells (`layout/first_stage.py`) into `build/layout/` |
| `make layout-png` | draws them again and makes the two layout plots in `doc/` from them |
| `make crossings` | each block's shortest bench at the crossed corners of `benches/crossings.toml`, outside CI; results in `doc/crossings.md` |
| `make mismatch` | the whole transistor ADC at tt on three fixed mismatch seeds, outside CI; results in `doc/mismatch.md` |
| `make characterise` | the characterisation decks alone at tt, outside CI: every stage's gain, DAC steps, hold level, third-order term, memory, settling error and follower headroom, and the 21 trip points (`doc/model.md` says which deck makes each) |
| `make mismatch-stages` | the characterisation decks at tt on ten fixed mismatch seeds, outside CI: each stage's gain, DAC steps and hold level and each comparator's trip point, mean and sigma; results in `doc/mismatch.md` |
| `make demo` | runs the whole transistor ADC at tt on a 64-sample sine and prints its words beside the ideal ones, with a plot in `build/demo/words.png`; its four ngspice runs (calibration, trip points, two halves of the conversion) go side by side: 12 minutes on a machine with four free cores, 39 CPU-minutes, more than the 15 minutes on one core planned |

They install their Python packages (`requirements.txt`, KLayout's Python module among them)
themselves. They need ngspice 45 with d_cosim and Icarus' libvvp, Icarus Verilog, Yosys with
read_slang, Magic and netgen (for the sign-off's DRC, LVS and extraction), the sky130A kit under
`$PDK_ROOT`, and `signoff`.

## Results

Figures from the clean-clone CI run of `signoff run` on both configurations on commit 33b92a7
(exit 0, 1,905 s; `adc.toml` SIGNOFF OPEN with every failure on the pending list,
`first_stage.toml` SIGNOFF PASS). The comparator is simulated from its extracted layout in every
bench; every other block is a schematic with estimated wire loads. No figure here comes from the
model, which is not built yet. Worst corner unless a corner is named; the per-corner tables are
in `doc/datasheet.md`.

| row | limit | figure | from |
|---|---|---|---|
| comparator offset sigma, 30 seeds | <= 12 mV | 5.30 mV (tt; 7.7 mV on the schematic) | `comparator_offset`, extracted comparator |
| comparator decision at 10 mV | <= 1.5 ns | 1.09 ns (ss_cold) | `comparator_decision`, extracted comparator |
| first-stage settling to 0.5% of the full residue swing, decision included | <= 5 ns | 3.84 ns (ss_hot), stage 2's comparators as their input capacitance (their kick-back not in it); the drawn stage, extracted, fails the row at ss_cold and ss_hot | `residue_settling`, schematic stage, extracted comparators |
| first-stage residue HD3 | <= -50 dBc | -64.9 dBc (ff_hot) | `residue_hd3`, schematic |
| bias start-up after a 10 us ramp | <= 5 us | 1.38 us (ss_cold) | `bias_startup`, schematic |
| phase margin of every loop | >= 45 deg | 62.1 deg (ff_hot) | `loop_stability`, schematic |
| SNDR at tt, 80 MS/s, foreground weights | >= 40 dB | 43.30 dB (tt) | `adc`, extracted comparators |
| SNDR at every corner | >= 38 dB | 42.15 dB (ss_hot) | `adc`, extracted comparators |
| power at tt, 80 MS/s (analog supply) | <= 7 mW | 3.95 mW (tt) | `adc`, extracted comparators |
| SNDR at 100 MS/s (stretch) | >= 40 dB | 41.94 dB (tt) | `adc100`, extracted comparators |
| drawn comparator, decision alone | <= 1.5 ns | 1.09 ns (ss_cold) | `first_stage`, extracted |
| drawn stage1_residue, HD3 alone | <= -50 dBc | -65.4 dBc (ss_cold) | `first_stage`, extracted |
| largest voltage between two terminals of any device of stages 1 and 2 (project row, the kit's model range) | <= 1.95 V | 2.14 V (ff_hot), not met | `device_voltage`, schematic stages, extracted comparators |
| the same, of the boot switches' devices (project row) | <= 1.95 V | 1.949 V (ff_hot) | `device_voltage`, schematic stages |
| model SNDR, DNL, missing codes, agreement | | not built yet | pending |

Areas of the drawn cells: comparator.area_um2 = 880, stage1_residue.area_um2 = 15,269. The
drawn first residue stage, placed by function, passes DRC and LVS, keeps its follower gate nets
under 2 fF and meets its HD3 row at every corner, but its extracted residue is 0.79-0.84 of the
schematic's (with the old boot switch, gain 1.45 at tt in the converter's stage deck and a
code-0 hold level 0.26-0.27 V under VCM, which moves stage 2's thresholds). Put back into the
converter, the drawn stage1_residue makes the converter fail both conversion rows at every
corner, which is why the converter keeps its schematic (its settling is in the table above).
A second cut of it (C_b sampled against the other side's input) holds the gain extracted but is
not adopted yet: it lowers the first follower's current at ff_hot (`doc/failures.md`). The drawn
cell carries the boot-switch repair below with 330 fF boot capacitors for its wiring; with it
in `device_voltage` its boot devices reach 1.99 V at ff_hot, over 1.95 V (`signoff/pending`,
drawn_boot_switch).

The bootstrapped switch of every residue stage takes its lift transistors' gates to the boot
capacitor's bottom plate, never to VSSA, and lifts the tie and top gates together once the reset
has ended; its top-gate pull-down has a VDDA-gated cascode. Before this repair the lift devices
held 2.45-2.64 V for every sampling phase (design review M1). `device_voltage` prints the largest
voltage between two terminals of every device of stages 1 and 2 over fourteen full-swing
conversions with the real clock generator: on the boot switches' own devices 1.79-1.95 V over
the four corners in the CI run above (1.949 V at ff_hot), with an 8 um switch holding the boot
capacitor's bottom plate as the gates lift; on every device 1.99-2.14 V, from edges past the
rails at switching instants outside the boot switch (the hold-gate node, the DAC slice plates,
topb, the stack lifted over VDDA in hold, the follower gates, and at ff_hot the comparators'
latch nodes), so those rows stay in `signoff/pending`.

The weights of the transistor runs come from a foreground trim: a 32-level calibration record
through the same converter at the same corner, fitted stage by stage, with the step that each
next stage's comparators leave on a residue as they decide taken apart. It is one of the
characterisation decks (`benches/characterise.py`), which also give each stage's third-order
term, memory, settling error and follower headroom from decks that drive the stages one by one
(at tt their gain and DAC steps agree with the converter's within 1.3%; `doc/model.md` says
which deck makes each figure). The production trim
(sign-data LMS on the model) replaces it once built. Open items, among them stage 1's gain at
ff_hot (1.686 against the project's 1.70), the hold levels of stages 2-7 at tt and the ss corners
and the device voltages, are listed in `signoff/pending`.
