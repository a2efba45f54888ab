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
the whole-ADC bench (`benches/adc_bench.py`) runs the transistor converter with the correction
logic in Icarus Verilog through ngspice's d_cosim, so the 7-bit words come out of the ngspice run.

## Sign-off

The project's sign-off is `signoff` (on PATH), a tool the project needs:
`signoff run signoff/adc.toml` judges every row of the specification at every corner. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is listed in `signoff/pending`, the list of figures not yet met and parts not yet built,
which CI prints.

## Use

| command | what it does |
|---|---|
| `make test` | what CI runs: builds the logic, runs the unit tests, `signoff run` on `signoff/adc.toml`, prints `signoff/pending` |
| `make demo` | runs the whole transistor ADC at tt on a 64-sample sine and prints its words beside the ideal ones, with a plot in `build/demo/words.png` |

Both install their Python packages (`requirements.txt`) themselves. They need ngspice 45 with
d_cosim and Icarus' libvvp, Icarus Verilog, Yosys with read_slang, the sky130A kit under
`$PDK_ROOT`, and `signoff`.
