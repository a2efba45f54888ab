# Design failures

Each entry: what failed, its cause, its fix (or why there is none yet). Figures are schematic
simulations of the named bench at the named corner.

## Comparator

- **Trip point moved with the input common mode (design review R9).** With nfet_01v8 input pairs
  the stage-1 upper threshold moved 17.8 mV for a 50 mV common-mode step at ss_cold
  (`comparator_cm`, budget 10 mV). The threshold gain is the ratio of the two pairs' g_m, and
  g_m follows each pair's own overdrive, which is small at ss_cold. Weaker tails did not help.
  Fix: input pairs in nfet_01v8_lvt for more overdrive (9.65 mV at ss_cold, 4.45 mV at ff_hot).
  Cost: offset sigma rose from 6.0 to 10.4 mV at the worst corner, still under the 12 mV limit
  but over the 8 mV design target.
- **Larger lvt input pairs for offset.** 8/0.7 um pairs gave 8.9 mV sigma at ff_hot but 10.7 mV
  of common-mode shift at ss_cold and 0.40 pJ a decision. Reverted to 6/0.5 um.
- **Threshold gain above one.** At equal common mode the stage-1 upper threshold (79 mV at tt)
  trips at 84-93 mV. Kick-back of the input pair lands on a lightly loaded input (1.5 kOhm,
  100 fF) while the threshold taps are decoupled; with equal impedances on both pairs a 198 mV
  threshold trips at 198.5 mV. Not fixed: the 1.5-bit redundancy absorbs it, and the weights and
  the model take trip points from the trip-point deck, never from the ladder.
- **Flash outer codes off by one.** Seven comparators kick one input node: at 240 mV
  differential the input dips to 143 mV during the decision. Two 290 fF MIM capacitors in
  flash3 halve the dip, but the comparators at +-3R_8/4 and +-2R_8/4 still trip half a step past
  their thresholds. Not fixed in this cut. Referred to the input the flash step is about
  0.2 LSB, so the error stays below a quarter of an output LSB.
- **Bench: `.meas` results not visible in `.control` after `run`, and `<` in `let` taken as a
  redirection.** Fix: measures as `meas` commands in `.control`, comparisons with `lt`/`gt`.
- **Bench: vectors made after `op` vanish once `tran` makes a new plot.** Fix: the supply is read
  as `@vddc[dc]` before the first analysis.

## Ladder

- **Kick-back on a threshold tap.** A 7 fC kick into r1p moved the tap by 2.1 mV at ff_hot
  (`ladder_taps`, limit 2 mV). The 45 x 45 um MIM decoupling loses capacitance at the cap-low
  corner. Fix: 50 x 50 um on every tap (1.68 mV at ff_hot).
- **Tap resolution.** The closest taps (r7 against fp1) are 0.85 mV apart, a 9 Ohm step in a
  16 kOhm string, and no single poly unit is that small. Segments of different lengths would
  not hold their ratio over the res corners because the head resistance does not scale with the
  body. Fix: one 300 Ohm unit everywhere on the main string and a 36-unit interpolating string
  across each R_8/8 step for r1..r7 (largest tap error 0.31 mV).
- **VCM pin droop.** The string's source impedance at the VCM tap is about 4 kOhm, so a 10 uA
  external load pulls the pin down by 36-47 mV. The thresholds and the residue common mode move
  together with it, but the absolute VCM shifts. Not fixed in this cut: a VCM buffer is needed.

## Clock generator

- **Edge delay too long.** A 15 kOhm / 50 fF poly RC gave 1.45 ns from the clk edge to the phase's
  falling edge at tt, because the five gates around the RC add about 0.5 ns. Fix: 7 kOhm; now
  1.05 ns at tt, 1.45 ns at ss_cold, 0.81 ns at ff_hot.
- **Stage-1 strobe skew.** One inverter hung on the p1 pin rose 0.17 ns after p1 fell at tt, close
  to the 0.2 ns budget before any corner. Fix: s1 comes from p1's pre-driver through two light
  inverters; skew is now 0.02 ns or less at every corner.
- **Non-overlap wider than planned.** The phases are fed back from the buffered outputs so that
  the gap holds at the pins; the gap is 0.26-0.52 ns instead of 0.25 ns, which costs hold time.

## Bias generator

- **Loop overshoot.** With a bare 1 pF Miller capacitor a 20 mV vcm step gave 21% (vg), 60% (vbn)
  and 34% (vb) overshoot: unity gain near the output pole (several pF of decoupling) and the
  Miller right-half-plane zero. Fix: 3 pF Miller capacitor with a 20 kOhm series resistor
  (no overshoot at any corner).
- **vbn headroom at ss_cold.** vbn = VCM - V_SGp comes out at 0.054 V, under the 0.15 V margin
  planned. V_batt is 1.58-1.61 V there, and VDDA - 2 x 0.15 V is only 1.41 V, so both margins
  cannot hold at 1.71 V. Not fixed: the OTA's NMOS output goes into triode and the PMOS replica's
  source sits 3.4 mV above VCM, which the hold common mode absorbs.
- **Bench run time.** `bias_startup` took 4 min 50 s at tt with the switched vb load on for the
  whole 40 us and a 100 ps step ceiling. Fix: no step ceiling, and the switched load starts at
  36 us; about 65 s a corner.
