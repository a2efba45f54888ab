# Real-number model (not built yet)

The model replaces the analog core only, and the same correction logic runs on its decisions.
Its parameters come, at the run's corner, from characterisation decks inside the model bench.

## Stage equation

The DAC charge rides in the capacitor stack, so the follower sees the signal after the DAC
subtraction. The follower's third-order term therefore acts on the residue, never on the stage
input:

    u = G v - D(d),   D(+1) = D+,  D(-1) = -D-,  D(0) = 0
    r = u + h3 u^3 + eps r_prev + o + noise

with h3 = g3 / G^3 taken from the code-0 characterisation (where u = G v). Applying the cubic
to G v before the DAC step would model about 2 LSB of distortion at -1 dBFS that the circuit
does not have, and the trim would fit its weights to it.

## Comparators

Each trip point is taken from the trip-point deck (threshold, offset and the kick-back gain
together), never from the ladder's ideal taps: the deck measures thresholds up to 1.1 times the
ladder's.

## Where each parameter comes from

The characterisation decks (`benches/characterise.py`) run at the run's corner and seed, side by
side, inside the whole-ADC bench (and alone by `make characterise` at tt). Each figure below is
printed by them under the name given.

| parameter | printed as | deck | how |
|---|---|---|---|
| G, D+, D-, o of stage k | `gain{k}`, `dplus{k}_mv`, `dminus{k}_mv`, `offset{k}_mv` | `calibrate`: 32 levels over +-0.9 of full scale through the whole converter | least squares of r = G v - D+ [d = +1] + D- [d = -1] + o + e+ [d_next = +1] + e- [d_next = -1] on each stage's residue at the end of its hold, its input being the previous stage's residue |
| next stage's kick-back step | `kick{k}_plus_mv`, `kick{k}_minus_mv`, `kick{k}_left_out` | `calibrate` | e+ and e- of the same fit; a term whose column the record cannot tell from the stage's own codes is left out (printed as 0, counted in `kick{k}_left_out`) and its step stays in the DAC step; the plain fit without them is printed as `plain_gain{k}` |
| code-0 hold common mode | `holdcm{k}_mv` | `calibrate` | mean of (r+ + r-)/2 over the code-0 conversions, against VCM |
| 21 trip points | `trip_t{k}u_mv`, `trip_t{k}l_mv`, `trip_f{i}_mv` | `trip_points`: each comparator alone on a slow ramp with a strobe staircase, on the ladder's taps | the input at the first strobe that latches the other way |
| h3 | `h3_{k}_per_v2` | `dynamics_odd`, `dynamics_even`: each stage driven alone from a source like the previous follower (stage 1 from the pin), loaded by a copy of the next stage with its comparators (stage 7 by the flash), on the real clock generator, bias generator and ladder; 20 levels at the run's rate | the cubic term of r = u + h3 u^3 + eps r_prev + o + e+ [d_next = +1] + e- [d_next = -1], u = G v - D(d) |
| memory eps | `eps{k}_pct` | `dynamics_*` | residue change for the same input (0.06 of full scale) after +0.9 and after -0.9, over the change of the residue before it |
| settling error | `settle{k}_pct` | `dynamics_*` | the residue of +0.9 after -0.9 at the run's rate against the same two conversions clocked at half the rate |
| follower headroom | `headroom{k}_mv` | `dynamics_*` | least V_DS - V_DSAT of the four followers over the settled part of every hold (2 ns after its start to its end); stage 1 only while its cell is the schematic (an extracted cell renumbers its devices) |

The stage fits of the dynamics decks are printed too (`alone_gain{k}`, `alone_dplus{k}_mv`,
`alone_dminus{k}_mv`, `alone_misfit{k}_mv`) to show that an isolated stage agrees with the
same stage in the converter: at tt (`signoff sim signoff/adc.toml adc --corner tt`, extracted
comparators) within 1.2% in G and 1.3% in D+- for every stage. The gain and DAC steps the
model takes are the converter's own.

The third-order term is loosely fitted: over the residues' +-0.18 V it amounts to 1-3 mV, the
size of the fits' misfit, and its sign differed between the schematic and the extracted
comparators at tt (`doc/failures.md`, characterisation decks).
