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
