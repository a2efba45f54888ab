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
- **Flash outer codes wrong.** With the flash input driven through 0.8 kOhm and 400 fF a side,
  trip points sat up to +-38% of R_8/4 out, growing with the threshold (`flash_levels`, tt).
  When the strobe turns the tails on, each input pair draws charge in proportion to its gate
  voltages, so the input difference drops about 12% during the decision while the decoupled
  ladder taps hold. 290 fF reservoirs on the inputs only diluted it and slowed the input's
  settling to 3.86 ns; 6 kOhm series resistors on the gates did nothing, since the floating
  gates follow the falling tails. Fix: an lvt dummy transistor (2.5/0.5 um) on each input of each
  comparator, its source and drain on an inverted strobe copy, gives the charge back; the
  reservoirs are gone. Result: 1.5-3.5% of R_8/4 over corners, settling 2.6 ns. The dummy size is
  tuned at the bench's 2.5 ns strobes; from the converter's longer reset the tails recover
  further, and the outer trip points are expected 10-15% of R_8/4 out there. Referred to the
  input a flash step is about 0.2 LSB, so this stays under 0.05 LSB.
- **Bench: `.meas` results not visible in `.control` after `run`, and `<` in `let` taken as a
  redirection.** Fix: measures as `meas` commands in `.control`, comparisons with `lt`/`gt`.
- **Bench: vectors made after `op` vanish once `tran` makes a new plot.** Fix: the supply is read
  as `@vddc[dc]` before the first analysis.
- **Bench: ngspice has no `sum()`.** Transitions are counted as (n-1) times the mean over shifted
  slices.
- **Latch pairs at 4/0.3 um (design review L4): metastable steps.** With the cross-coupled pairs at
  4/0.3 um the offset sigma fell to 7.6 mV at ff_hot, but `comparator_cm` at ss_cold had 8 search
  steps out of 36 with q and qb both low at the read-out (the last steps, tens of uV from the trip
  point): L = 0.3 um doubles the gate charge per unit g_m, and the regeneration time constant
  grows with it. Fix: the same area at L = 0.15 um, 8/0.15 um a side (7.1 mV at ff_hot, no search
  errors, 0.68 ns at ss_hot).
- **Latch units split with unequal diffusion: 65 mV systematic offset.** Splitting the 8 um latch
  NMOS into two units, the first arrangement put m6's two fingers on one shared drain and m5's
  two units on separate islands, so xl carried twice the drain junction of xr (3.6 against 1.8
  um2). Offsets ran from +52 to +80 mV at ff_hot and the decision deck at ss_hot decided the wrong
  way. Fix: four single-finger NMOS islands in the order a b b a, and PMOS units a a b b with one
  shared drain a side, so every latch node sees the same diffusion.
- **Input pair dominant once the latch grew.** With 8 um latch pairs and 3/0.5 um input units the
  sigma was 8.71 mV at ff_hot, inside 9 mV only by the estimate's own spread; a 10 um latch gave
  8.47 mV, so the input pair dominates. 4/0.5 um units gave 7.72 mV but a 9.41 mV common-mode
  shift at ss_cold (more W/L, less overdrive). Fix: 3.6/0.6 um units, the same W/L on 44% more
  area: 7.68 mV and 8.98 mV.
- **Kick-back up with the larger latch (not fixed).** At 10 mV overdrive the input kick is 17.3 mV
  at ss_hot and 22.4 mV at ff_hot (`comparator_decision`, schematic) against 5.6 and 8.0 mV with
  the 2/0.15 um latch. The wider latch NMOS swings dl and dr harder into the input pair's C_gd.
  A 4 um PMOS latch gave 14.0 mV, a 4 um NMOS latch 14.6 mV but 9.07 mV sigma. Kept at 8/8 um for
  the offset row; in the deck the kick decays with 1.5 kOhm and 100 fF, a 0.15 ns time constant.
  Extracted: 10.6 to 20.8 mV over the corners.
- **First drawn comparator decided the wrong way once extracted.** Every net ran on a full-width
  metal-2 track to a metal-3 column at the right edge, tracks in name order: xl lay beside xr and
  dl beside dr over 25 um, so the extraction gave 12 fF from xl to xr, 7 fF from dl to dr and 5.9
  fF from dl to xr against under 0.9 fF from dr to xl. In `comparator_decision` on the extracted
  cell q never rose at any corner: the 10 mV step did not overcome that imbalance. Fix: each
  column over the middle of its own pins, quiet nets' columns 1.4 um apart, tracks in mirror order
  (xl q dl ... dr qb xr) so a latch node never runs beside its twin, and twin tracks of equal
  span: 4.7 fF xl to xr, mean offset +1.8 mV at ff_hot, 1.07 ns at ss_hot.
- **Flash kick-back cancellation mistuned by the larger input pair (not fixed here).** The flash's
  2.5/0.5 um input dummies were tuned to 3 um2 of input gate a side; at 4.3 um2 the outer trip
  points sit 20.5% of R_8/4 out (`flash_levels`, tt, extracted comparator). Dummies scaled with
  the gate area, 3.6/0.5 um, bring them to 2.5% but leave 2 extra transitions near the trip
  points. Left to the flash: about 0.04 LSB referred to the input either way.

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
  together with it, but the absolute VCM shifts. Fix (design review L8): a two-stage Miller
  buffer in the ladder (resistor-biased, 27 uA), its input on the string tap and its output on
  the 5 pF decoupling; VCM moves under 1 mV with 10 uA drawn or pushed.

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
- **bias_startup measured nothing (design review L1).** `let bad = abs(v(vg) - vgfin) > 0.01*vgfin`
  wrote to a file named `0.01*vgfin`, so the figure was the largest t |dvg| in V us, and a dead core read
  0. Fix: `gt`, vg, V_batt, vb and VCM each against 1% of its own final value, and a final value
  counts only with the core drawing over 20 uA and every loop within its regulation window;
  otherwise the bench prints 1000 us. With the start-up device removed the core stays at 2 uA and
  the bench prints 1000 us (planted fault).
- **vb load in bias_startup never reached vb.** The 2 pF share capacitor went to vb through an
  nmos whose gate sat 0.17 V over vb, so it carried almost nothing and vb drooped 0.13 mV. With a
  pmos switch, as in the stages, it carries 25 uA and vb droops 14 mV in each share at tt (the
  whole 2 pF in one share, a worst case), and sits 1.6 mV higher on average.
- **vbn loop out of range at ff_hot (design review L6; the second cut's open item).** The
  loop-gain deck's regulation error read sp - sm = -30 mV at ff_hot, so V_batt was 30 mV low
  there while the step response showed no overshoot. The amplifier's output cannot fall under
  about 0.59 V (its tail sits at 0.49 V), and the 8/0.5 um NMOS output then sank more than the
  5 uA source. A 2/1 um output brought it to -2.9 mV at ff_hot but left +3.7 mV at ss_cold and
  +9.3 mV at sf, 1.71 V, -10 C (4/1 um: -9.7 mV at ff_hot): the first stage's output sits where
  the NMOS gate needs it, up to 0.3 V off its mirror's level. Fix: a PMOS output (4/1 um, gate
  at the mirror's level) with a 6 uA NMOS sink; the error is under 0.7 mV at all eleven corners
  and the phase margin 60-73 deg.
- **vb loop offset over corners.** With the stacks idle the vb error read -12 mV at ff_hot and
  +12 mV at sf, 1.71 V, -10 C, for the same reason (NMOS output, PMOS mirror). L 2 um on both the
  pair and the mirror lowered the mirror's level at ss_cold and made it worse there (+6.9 mV).
  Fix: L 2 um on the input pair only and a 25 uA source in place of 12.5 uA, which keeps the
  NMOS output conducting when idle; -5.0 to +9.4 mV over eleven corners, loaded or idle. The
  output must stay NMOS to sink the stacks' 30-60 uA, so the rest is left.
- **Hold common mode moved once the loops held their targets.** In `residue_settling` the old
  bias generator left vbn 58 mV under its replica's level at ff_hot and vb 20 mV over its target
  at ss_cold, and the stage's code-0 hold common mode had been set with those errors in place
  (-9.1 mV at ff_hot, -21.4 mV at ss_cold). With the loops fixed it reads +19.9 mV at ff_hot,
  -28.1 mV at ss_cold and -31.9 mV at ss_hot (tt +1.6 mV). Of the -6.8 mV at ss_cold, the vbn
  loop gives -2.4 mV and the vb loop -4.9 mV (vb 10.5 mV lower), the VCM buffer +0.6 mV. vb
  still sits 9.5 mV over its target at ss_cold under the stage's switched load, against 5 mV
  in the loop-gain deck's resistive model of that load. Not fixed here: the spread over corners
  (52 mV) is the stage's, and the vb target's constant (1.0234 on vg) wants setting anew with
  the stage (design review L2).

## Residue stages

- **Follower gain too low for the gain row.** The first follower (pfet_01v8, L = 0.15 um) had
  A_f = 0.937, because the PMOS output conductance is 82 uS at 50 uA; the stage gain came out
  1.64 at tt. Fix: PMOS L = 0.18 um, W = 32 um (A_f 0.97) and smaller gate-node switches.
- **Gain unreachable at C_u = 150 fF.** The follower alone puts 4.5 fF on the gate (NMOS overlap,
  PMOS gate through C_L), the top switch 2.5 fF, the other switches and wire 3-4 fF: C_x of
  11-13 fF against the 8 fF budget. Fix: C_u = 200 fF, then 250 fF in the second cut.
- **Switches at the input common mode do not conduct.** A transmission gate at VCM has
  870 kOhm um (NMOS) and 170 kOhm um (PMOS) at ss_cold, so the bottom-plate ties and the reset
  gates left the capacitors half charged (t 150 mV off, hold level 310 mV low). Fix: the ties
  are bootstrapped, and the reset takes every plate and t to VDDA through PMOS switches.
- **Bootstrapped switch dragged its input at turn-off.** Pulling the gate down while the
  top-to-gate PMOS and the bottom-to-input NMOS still conducted discharged the boot capacitor
  into the input; on the floating node t this threw t to -0.25 V and the stage lost 20% of its
  signal. Fix: ordered turn-off (top-to-gate PMOS off first, its gate pulled to VDDA at the edge,
  the gate pull-down cascoded behind it, the bottom released last).
- **Floating sampling cluster took the top switches' charge injection.** When ties and tops
  opened together the whole cluster floated on parasitics and moved by 0.6 V (gain 1.06). Fix:
  bottom-plate sampling: the ties open first, the tops 0.15 ns later.
- **Hold switches closed before the top switches had opened.** The bootstrap turn-off and the
  local delays are longer than the 0.25 ns phase gap. Fix: the local hold phase is ph AND NOT
  (top switches on), made in the cell.
- **Hold current 15-17% above the quiescent current.** The flying-capacitor NMOS switch on the
  PMOS gate injects about 0.6 fC as it opens. Fix: a half-size dummy clocked in antiphase.
- **Settling at ss_cold 5.25 ns** (limit 5): the local clock chain used minimum gates, and the
  hold switches started 0.6 ns after ph. Fix: 4 um NOR gates and faster inverters.
- **Simulation cost.** The first cut used eight bootstrapped switches of 21 devices in every
  stage (295 devices a stage, about 2,700 in the converter); the whole-ADC run took about 3 s a
  simulated ns. Fix: one boot capacitor per side, referred to its own input, drives that side's
  two ties and two top switches (109 devices a stage).
- **Tie driver bootstrapped on t dragged t to 0.4 V.** A boot driver referred to t connected its
  capacitor's top to the gates before its bottom reached t, and pulled t down once connected
  (hold level 590 mV low). Fix: no driver on t; each side's boot capacitor sits on its own input.
- **Floating cluster pushed above VDDA.** Between the end of the reset and the switches turning
  on, t and the bottom plates floated and the gate edges lifted them to 2.4 V. Fix: the ties stay
  on for the whole sampling phase; the tops switch on at the end of the reset from a boot
  capacitor that is already charged.
- **C_b0 reset incomplete, and C_a never reset.** Two switches in series (2RC = 0.32 ns against a
  0.45 ns reset) left 0.1 V on C_b0, and C_a carried its hold charge into the next sample, which
  multiplies an offset of t by 2.3. Fix: 8 um reset switches, and every plate is reset.
- **Code-0 hold level 190 mV low** once every plate was reset: t sits 90-110 mV above VCM while
  sampling, which lowers the hold level by (2 - b) times that, and correcting it with vb alone
  needed vb above VDDA (the case of design review S1). Fix: the DAC slices sample against VSSA,
  and a lift capacitor (0.19 C_u) on each C_b top plate is driven from VSSA to VDDA as hold
  starts; the vb replica carries 2.3% more vg. Hold level -21..+16 mV of VCM over corners with
  the real bias generator.
- **Residue-stage gain 1.689 at ff_hot** (row 1.70): stages 2-7 sit 1.2% below stage 1 there.
  Not fixed in this cut; C_u = 300 fF or smaller reset switches on the C_b top plate remain.

## Bias generator, second cut

- **vb pumped upward by the stacks.** Each hold the C_b0 bottoms return about 28 fC a side to vb
  (35 uA for seven stages); a PMOS-output buffer with a 5 uA sink let vb rise 60 mV in 180 ns.
  Fix: NMOS output with a 10 uA source, 1 pF Miller capacitor with 60 kOhm.
- **Follower replicas out of date.** The PMOS replica still had the first follower's L and
  density: V_batt 1.39 V against 1.51 V needed at tt. Fix: L 0.18 um at 1.56 uA/um.
- **vbp and vbn cannot both keep 0.15 V from the rails at ss_cold.** Fix: vbp is a filtered VDDA
  and vbn = vbp - V_GSn - V_SGp. vbp reaches only PMOS switches whose source and body sit at VDDA,
  and vbn only NMOS switches, so no junction forward-biases (vbn is 59 mV at ss_cold).
- **vbn loop gain collapses at ff_hot.** A 20 mV VDDA step moves vbn by 12 mV and the PMOS replica
  sits 29 mV off: the output NMOS needs only 0.5 V of gate there, below what the NMOS input pair's
  tail allows. Not fixed: a level shift or a folded output stage is needed.
- **Uncharged flying capacitors pull vbn down at start.** The first cycles of a bench that starts
  with empty level-shift and flying capacitors pull vbn 160 mV down, and the 5 uA source needs
  microseconds to recover. The stage-gain deck starts those nodes near their charge; the
  whole-ADC benches run several warm-up cycles.
- **vbn loop rang under the flying capacitors (design review P1).** `loop_stability` loaded vbn
  with 1 pF, the flying capacitors of the stages holding. A change of V_batt has to recharge each
  flying capacitor C_F and, through it, the level-shift capacitor C_L' it shares with each
  sampling phase (C_L 150 fF and about 40 fF on the PMOS gate node): averaged over cycles each is
  C_F + C_L' in series with T C_L'/(C_F (C_F + C_L')) between vbn and vbp, 4.8 pF and 3.3 kOhm
  for the fourteen. With that load the vbn loop had 44 deg of phase margin at tt, ss_hot and
  ff_hot (54 deg at ss_cold; 61-70 deg with 1 pF): the output pole of the 4/1 um PMOS at 6 uA
  sat near the 1 MHz unity gain. A transient of the bias generator under the seven real stages
  at ss_hot (inputs at VCM, ideal phases, 0.1 pC drawn from vbn in 20 ns; cycle averages) rang
  as the averaged model does: V_batt +12.8 mV, then -4.3 mV 375 ns later and still -2.2 mV
  575 ns after the kick (model +12.1 and -3.8 mV at the same times). Fix: the output stage at
  twice the current (sink 4/1 um, 12.5 uA; PMOS 10/1 um, which keeps the regulation error under
  0.5 mV at the four corners) and the Miller zero resistor at 30 kOhm. The same transient now peaks at 9.4 mV,
  undershoots 1.3 mV and is within 0.3 mV at 575 ns (model 9.0 and 1.2 mV); `loop_stability`
  with the averaged load prints 43.7, 54.7, 44.6 and 43.8 deg for the old loop (tt, ss_cold,
  ss_hot, ff_hot) and 85.3, 89.8, 87.4 and 82.8 deg for the new, and 71-103 deg with the
  averaged load from 0.4 to 1.9 times the estimate (7-21 capacitors, C_L' 95-285 fF). Power
  +11 uW (429 uW with the ladder at tt, `bias_startup`). In `chain_cm` (the converter, 250 ns
  from an uncharged start) vbn sat 23 mV (tt) and 38 mV (ff_hot) over its operating point with
  the old loop and sits 6-9 mV over it with the new one; at ss_cold it reads 11 mV under, not
  yet explained (the ideal-phase seven-stage deck settles there within 1 mV by 150 ns).
  Not adopted: a 6 pF Miller capacitor (56-66 deg, a kick settles to 3% in 0.9 us), the zero
  resistor alone at 40 kOhm (66-73 deg, 17% undershoot) or 60 kOhm (the zero falls under unity
  gain: a slow tail), three times the output current (+22 uW for 2-10 deg more).
- **follower_headroom started its capacitors from a V_batt fitted at tt.** The start
  1.502 - 2.2 (VDDA - 1.8) gave 1.70 V at both 1.71 V corners, where the bias generator holds
  1.653 V (ss_cold) and 1.420 V (ss_hot); at ss_hot ten flying and level-shift capacitor pairs
  0.28 V over their charge kicked vbn by about 1 pC, and the read at 160 ns fell on the
  recovery (1.22; 0.85-1.20 over 0.5 us). Fix: the deck takes vg and V_batt from its own
  operating point at each corner and starts the capacitors there; ss_hot then reads 1.078, and
  the seven-stage transient with the old bias generator reaches 1.075 by 300 ns and stays: the
  start, not the loop, made the deck's 1.22.
- **Hold current over the replica's at ss_cold.** With the loop fixed and the start set per
  corner, `follower_headroom` read 1.044 (tt), 1.106 (ss_cold), 1.078 (ss_hot) and 0.960
  (ff_hot): steady figures, so ss_cold missed 1.1. A static check (one follower pair with its
  NMOS gate at vg and its PMOS gate V_batt under it, against four times the replica NMOS) gives
  1.029, 1.102, 1.074 and 0.946: the error is the replicas'. The replica pair's midpoint
  (vbp - V_GSn) sits 65-215 mV over the followers' output, so the replica NMOS has that much
  less V_DS and the replica PMOS that much more V_SD than the followers; the spread over
  corners (0.95-1.11) is that of the chosen vbp, which keeps vbn off VSSA at ss_cold. Fix: the
  PMOS replica 8.5 um (6% wide) lowers V_batt by 4-5 mV and centres the ratio:
  `follower_headroom` reads 1.010-1.014 (tt), 1.072-1.075 (ss_cold), 1.042-1.047 (ss_hot) and
  0.926-0.933 (ff_hot); the seven-stage transient holds 1.042 at ss_hot.

- **stage_gain started from a V_batt fitted at tt.** Its level-shift and flying capacitors
  started at V_batt = 1.502 - 2.2 (VDD - 1.8) V, 0.28 V over the bias generator's own 1.42 V at
  ss_hot, as `follower_headroom` did (bias generator, second cut). Fix: the deck starts them at
  vg and V_batt from its own operating point at each corner (alterparam before the
  transient). At ss_hot: gain1 1.763 -> 1.764, code-0 hold level of stage 1 -23.8 -> -12.0 mV.

## Whole converter and its bench

- **Stage bits inconsistent with the residues** in the first whole-ADC calibration (a stage gave
  both codes in one conversion). The hold common mode of the later stages sat 160-350 mV above
  VCM with the first bias generator, which moved the dual-pair thresholds. Fix: the second cut of
  the residue stages and bias generator (hold level of stages 2-7 within 50 mV in the chain).
- **Residues read during the next stage's kick-back.** The calibration first read each residue
  0.6 ns after the clock edge, just after the next stage's comparators had strobed: the stage-1
  fit left 11.5 mV of misfit. Fix: each residue is read 30 ps before its hold phase falls (the
  next stage's sampling instant), stage 7's as the flash strobes; misfit 6.6 mV.
- **Too few codes in the calibration record.** With 20 shuffled levels stage 5 saw code +1 only
  twice, too few to fit its DAC step. Fix: 32 levels.
- **Trip points off by the search window.** The trip-point deck took the first rise of each
  latch, but the SR latches start undecided and rose at the first strobe. Fix: the search starts
  one strobe period in, once a real decision has set each latch low.
- **Stage-1 comparators kick the input just before it is sampled.** They strobe as p1 falls and
  the ties open 0.12-0.18 ns later, so the kick lands in the sample: the stage gain seen with the
  comparators is 2% lower than without (1.71 against 1.74 at tt). Not fixed: the effect is
  linear and the trim takes it in; delaying the strobe by about 0.2 ns would move it after the
  sampling instant at the cost of 15 mV of strobe skew near Nyquist.
- **Whole-ADC run too slow.** ngspice expanded the kit's subcircuits for 217 s without the
  sign-off's start-up settings, and the default sparse solver took half the transient time.
  Fix: the bench writes the same start-up file outside the sign-off and uses KLU.
- **Fit code negated a boolean array** and would have failed at run time; the unit test of the
  stage fit caught it before the first whole-ADC fit.

- **Whole-ADC bench past its time-out in CI.** With 21 extracted comparators the bench took
  56-68 minutes a corner (calibration, then one 64-sample conversion with the correction logic
  inside the transistor deck) against its 75-minute limit, and on the CI machine one corner
  went past it: the run failed after 5,384 s. Cause: the conversion sat alone on the critical
  path, and the logic's output bridges set breakpoints that nearly doubled its time points
  (5,391 against 2,807 in a 12-cycle piece). Fix: the transistor decks record only the decision
  bits; the conversion runs as two 32-sample parts, each with its own warm cycles, side by side
  with the calibration and the trip points; the logic then runs under d_cosim on the recorded
  bits. 14 minutes at tt (doc/bench_times.md).

- **Memory and third-order term from the calibration record.** A least-squares fit that adds
  v^3 and the previous conversion's residue to the stage fit, tried by hand on the CI record of
  commit 00885f3, gave memory terms of -0.45 to +0.32% with random signs between stages and
  corners (the memory deck reads at most 0.117%) and cubic terms that change sign from stage to
  stage. Cause: the record's misfit, 1-9 mV, is larger than what a 0.1% memory leaves on a
  0.3 V residue (0.3 mV); 32 levels cannot resolve it. Not adopted: the model's third-order and
  memory terms need their own decks (characterisation, pending).

- **Out of memory in the sign-off (CI run of commit 626a880).** With the two stage-dynamics
  decks added, each whole-ADC bench ran six ngspice processes at once; with four such benches
  and `adc100` (four) the sign-off held 28 ngspice runs of about 1 GB each (0.95 GB by ngspice's
  own rusage) on a 24 GB machine, and the calibration deck of every corner was killed (exit
  code -9) after 45 minutes: no converter figure, SIGNOFF FAIL, exit 2 after 2,971 s. With four
  at once (commit ecb6468) the next clean-clone run held 26 ngspice runs with the block decks
  and 22.7 of 24 GB in use 30 minutes in, and the machine stalled. Fix: at most three at once
  (15 in the whole-ADC benches); the calibration, the trip points and the conversion's first
  part start first, the second part as the trip points finish, the dynamics decks after.

## Residue stages, third cut (not adopted)

The cut below (C_u 350 fF in stage 1, 300 fF in stages 2-7) met the gain rows in `stage_gain` but
failed `memory` at ss_hot and left 0.2 ns of settling margin there before the extracted
comparator's 0.15-0.45 ns, so the converter keeps the landed stages; the notes stand as the
record of the attempts on gain (L3), hold common mode (L2) and follower current (L5).

- **Stage-1 gain short of the drawn gate net (design review L3).** G1 was 1.713 in `stage_gain`
  and 1.686 in the converter at ff_hot with a 1 fF gate route; a 2 fF gate net costs 0.007 more
  in the deck. A larger level-shift capacitor (C_L 150 -> 250 fF) gained only 0.005, and the
  32 um PMOS gate behind it stays the largest part of C_x. Fix: C_u 350 fF in stage 1 and 300 fF
  in stages 2-7 (slices and lift scaled), the stage 2-7 sampling switches 2 um (a follower drives
  them; half the junction on the gate node), 2 fF of gate net in the schematic. `stage_gain` at
  ff_hot: G1 1.749, G2 1.720, G7 1.720 (was 1.713, 1.693, 1.692).
- **Larger level-shift and flying capacitors slowed the bias lines.** With C_L = C_F = 250 fF the
  187 ns benches, which start with the flying capacitors uncharged, still had vbn pulled down
  at the read: follower current +30% at ff_hot and hold level -46 mV at ss_hot in
  `residue_settling`. Reverted to 150 fF.
- **Larger capacitors behind the old reset switches.** With C_u 350 fF and the 2/4/8/8 um reset
  switches the 0.45 ns reset left part of the hold charge at the slow corners: t sat 118-124 mV
  over VCM at ss against 86 mV at ff_hot, and the stage-1 hold level spread from -20.5 mV
  (ss_hot) to +29.7 mV (ff_hot) in `residue_settling`. Fix: reset switches 3/6/11/11 um and
  their inverter 6/12 um in both cells. With the lift at 0.175 C_u the stage-1 hold level read
  +19.0 (ff_hot), +31.6 (tt), +6.2 (ss_cold) and -4.4 mV (ss_hot): tt, not a corner, is the top
  of the range. The lift is now 0.16 C_u, which moves all four down by about 14 mV.
- **Hold common mode in the converter (design review L2).** `chain_cm` (the whole converter,
  inputs at VCM) on the cells as landed: stage 1 +16.7 mV at ss_cold and -42.6 mV at ff_hot,
  stages 2-7 +38 to +64 mV and -27 to -52 mV, within 6-13 mV of the review's figures from the
  calibration record. The bias lines are not the cause: vg, vb and vbn in the chain sit within
  2 mV of the single-stage deck's at ff_hot. The floating tie node t is: it sat 112 mV over the
  input common mode in the chain against 91 mV in `residue_settling` at ff_hot, and t enters
  the hold level with a gain of -(2 - s) k = -1.45, which accounts for -30 of the -34 mV between
  the two. The chain's reset pulse (p1r from the clock generator, about 0.4 ns and starting
  after p1) is shorter than the decks' and varies with corner, so how much hold charge the
  reset leaves on the plates, and with it t, moves with the real phases. The slices and the
  lift sample the input against VSSA, so 0.4 of each stage's common-mode error passes to the
  next (stages 3-7 carry about 1.6 times their own error).
  Attempt 1: tops switched on only once the reset gates are high (an inverter on prb):
  stage 1 -42.6 -> -39.0 mV at ff_hot in the chain; not kept. Attempt 2: top switches 0.1 ns
  after t is let go: no change (+29.3 against +29.7 mV at ff_hot, -23.0 against -20.5 mV at
  ss_hot in `residue_settling`); not kept. Attempt 3, the larger reset switches above (kept
  for the single-stage row): in the chain stage 1 moved to -18.0 mV at ff_hot and +41.5 mV at
  ss_cold, stages 3-7 to +28..+37 and +116..+130 mV. Everything moved up by 25-70 mV and the
  spread over corners stayed (59 mV for stage 1, about 90 mV for stages 3-7), so the reset is
  not what spreads the converter's hold level; the single-stage decks spread 12-24 mV. Stages
  2-7 now lift with 0.14 C_u to centre them in the chain. Not fixed: the corner spread in the
  chain is larger than the +-25 mV window allows, and its source (the clock generator's edges,
  non-overlap and p1r width, against the decks' ideal phases) is not yet isolated.
- **Memory at ss_hot after the stage-1 changes.** `memory` reads eps = 0.278% at ss_hot (row
  0.2%; 0.083% ff_hot, 0.033% ss_cold, 0.072% tt), against 0.090% as landed. Experiment decks at
  ss_hot: the new stage 1 with the landed stages 2-7 as load gives 0.212%, the landed stage 1
  with the new stages 2-7 0.003%, so it is in stage 1 (C_u 350 fF with its larger resets and
  lift 0.16, or the 2 fF gate net); settling there also went from 3.88 to 4.79 ns. Not fixed yet.
- **Hold-phase follower current against the bias replica (design review L5).** Measured in
  `follower_headroom` as the NMOS follower's hold current at code 0 over four times the replica
  NMOS's: 1.09 at ss_cold, 1.13-1.15 at ff_hot, 1.93 at ss_hot. The ss_hot figure disagrees with
  `residue_settling` (53.5 uA a side against 4 x 11.7 uA, 1.14), so part of it is the deck's
  start (flying capacitors set from a V_batt fitted at tt); the ff_hot excess is the vbn loop
  the bias generator's notes already name. Not fixed: the row (within 10%) is not met.
- **Follower gates over the rails at hold start.** `follower_headroom` at ss_cold (landed cells)
  reads the NMOS gate 326 mV over VDDA and the PMOS gate 452 mV under VSSA about 0.9 ns into
  the hold of a full-swing conversion: the residue overshoots by about 0.3 V before it settles.
  Settled at +-0.15 V a side the gates stay within 69 mV over VDDA and 191 mV under VSSA. Not
  fixed: the switch junctions on both gate nodes forward-bias for about 0.3 ns each hold.
- **Cause of the gate excursions at hold start.** In the waveforms of `follower_headroom` at
  ss_cold (conversion 10, hold from 131.25 ns) there are two events, one per row figure. (1) The
  PMOS gate under VSSA: the gate switch (MH3) closed on the same holdb edge as the stack switches
  and the DAC and lift step, so the gate node, precharged to vg (1.635 V), met the top of C_a
  while it still sat at its sampled level (0.65-0.85 V), 0.1-0.2 ns before the step lifted it.
  The gate was pulled 0.2-0.25 V under its final level (gn 1.20 V against 1.45 V), the output
  followed and, through the followers' C_gs, pulled the weakly tied gate further: pgn reached
  -0.46 V 0.44 ns into hold. (2) The NMOS gate over VDDA: 0.5 ns into hold the next stage ends its
  reset and closes its top switches, so 0.5 pF of plates reset to VDDA land on the output
  (0.7-0.95 V): the output jumps 0.3-0.45 V over its final level on both sides, and the gate,
  held only through the 0.5 um gate switch, rides up with it on the followers' C_gs (gp 2.03 V,
  0.32 V over VDDA, 0.86 ns into hold). Charge the gate gives back to the stack meanwhile leaves
  it low after the kick, a second, slower dip of the PMOS gate about 1.7 ns into hold.
- **Attempt 1: gate switches on a delayed phase, 2 um (not kept).** holdg, an inverter on hold
  with a 1/1 um pull-down, falls 0.25 ns after holdb and drives MH3 at 2 um. `follower_headroom`,
  junction_forward (mV, before -> after): tt 276 -> 181, ss_cold 471 -> 283, ss_hot 281 -> 189,
  ff_hot 200 -> 158; follower_current_high 1.04 -> 1.04, 1.15 -> 1.15, 1.22 -> 1.23, 0.95 ->
  0.94. It breaks gain and settling: `stage_gain` G1/G2/G7 at ff_hot 1.714/1.694/1.694 ->
  1.666/1.646/1.646 (ss_hot G1 1.763 -> 1.720); `residue_settling` 3.96 -> 4.68 ns at ss_hot and
  2.63 -> 3.35 ns at ff_hot; `residue_hd3` -68.7 -> -61.8 dBc at ss_hot, -75.3 -> -58.5 dBc at
  ff_hot; `memory` 0.089 -> 0.021% at ss_hot, 0.117 -> 0.123% at ff_hot. Cause: both junctions
  and the channel of a 2 um switch sit on the gate node in hold, about 4 fF more C_x. Not kept.
- **Attempt 2: gate switches on the delayed phase, 0.5 um (adopted).** The same holdg,
  MH3 left at 0.5 um. The PMOS gate no longer dips: pgate_under_vssa 276 -> 119 (tt), 471 -> 288
  (ss_cold), 281 -> 115 (ss_hot), 14 -> -117 mV (ff_hot). The NMOS gate over VDDA (the load's
  kick) stays: 269 -> 264, 318 -> 309, 264 -> 254, 200 -> 197 mV, so junction_forward reads 264,
  309, 254 and 197 mV, still over 250 at three corners; follower_current_high 1.04, 1.15, 1.22,
  0.95 (unchanged). At ss_cold the settled PMOS gate alone is
  243 mV under VSSA, so that corner cannot meet the row by a cleaner transient. Other rows:
  `residue_settling` 3.96 -> 3.90 ns (ss_hot), 2.63 -> 2.59 ns (ff_hot); `stage_gain` G1 1.714 ->
  1.712 (ff_hot), 1.763 -> 1.763 (ss_hot); `residue_hd3` -68.7 -> -75.7 dBc (ss_hot), -75.3 ->
  -64.5 dBc (ff_hot); `memory` 0.089 -> 0.081% (ss_hot), 0.117 -> 0.125% (ff_hot). Not fixed: the
  kick of the next stage's VDDA-reset plates; holding the gate against it needs a stiffer gate
  switch, which costs the gain (attempt 1), so the kick has to be met at its source (the next
  stage's reset level or top-switch edge). First run on copies of the cells, then put in both
  cells and run by `signoff sim` on the schematic at four corners, before -> after:
  junction_forward 276.5 -> 263.6 (tt), 470.9 -> 309.1 (ss_cold), 281.3 -> 253.6 (ss_hot),
  200.3 -> 197.2 mV (ff_hot); follower_vds_margin 533 -> 533, 536 -> 536, 497 -> 498, 527 ->
  528 mV; follower_current_low/high 1.037/1.041 -> 1.037/1.042, 1.145/1.148 -> 1.147/1.149,
  1.218/1.222 -> 1.220/1.223, 0.941/0.947 -> 0.942/0.948; `residue_settling` 2.88 -> 2.86, 3.61
  -> 3.59, 3.96 -> 3.90, 2.63 -> 2.59 ns; `residue_hd3` -63.1 -> -71.3, -60.8 -> -59.5, -68.7 ->
  -75.7, -75.3 -> -64.5 dBc; `memory` 0.109 -> 0.108, 0.114 -> 0.098, 0.089 -> 0.081, 0.117 ->
  0.125%; `stage_gain` G1/G2/G7 1.742/1.731/1.731 -> 1.742/1.731/1.731 (tt), 1.773/1.764/1.763
  -> 1.774/1.764/1.763 (ss_cold), 1.763/1.754/1.754 -> 1.763/1.754/1.754 (ss_hot),
  1.714/1.694/1.694 -> 1.712/1.692/1.692 (ff_hot), its hold levels within 1 mV of before (ss_hot -23.8/-30.0/-32.0, ff_hot
  +31.8/+19.9/+13.6 mV). No row that passed before fails; G2 and G7 at ff_hot stay under 1.70 as
  before. The drawn stage 1 (its LVS netlist `stage1_residue_drawn` and its layout) does not
  have the holdg inverter yet, and the whole converter has not been run with it.
- **Attempt 3: the next stage's lift capacitors reset with its plates (not adopted yet;
  ss_cold still over, gain at ff_hot lower).** Cause, from the current into the load stage in a copy of
  `follower_headroom` at ss_cold (conversion 10): when the load's tops switch on, the plates reset to VDDA give the output
  -39 and -87 fC (P, N side, 0.5-0.95 ns into hold), about -63 fC common mode. Most of it sits on
  the top plate's ground-referred capacitors, the two DAC slices (0.21 C_u, against VSSA) and the
  lift capacitor (0.19 C_u, against the hold node, 0 in sampling). Fix: the lift capacitors get a
  node of their own, driven by an OAI gate that holds it at VDDA in hold and through the reset and
  pulls it to 0 on `top`, as the tops switch on; C_l then steps down onto the input while the
  slices come down from VDDA, and the two charges nearly cancel (0.16 V_in against 0.21
  (VDDA - V_in)): with C_l still 0.19 C_u, -6 fC common mode at tops-on and the NMOS gate 211
  mV over VDDA at ss_cold (311 before).
  Steps that did not work: the lift released three gates after `top` (an inverter and two NAND
  gates) fell 0.1 ns after the tops were on, and the gate still rose 305 mV; with the lift off the
  hold node, holdg fell 0.1 ns earlier and met a stack not yet lifted (PMOS gate 288 -> 319 mV),
  so holdg is now made by three inverters, the first with a 1/0.5 um pull-down, the other two
  squaring its edge: it falls 0.25 ns after holdb at ss_cold within 30 ps (a single inverter with
  L = 2 or 1.5 um: 269 and 284 mV, three inverters with L = 2 um, too late: 269 mV). The change
  also lowered the tie node t from 106 to 74 mV over the input common mode at ss_cold, and the
  code-0 hold level in `follower_headroom` moved by +43, +22, +47 and +8 mV (ss_cold, tt, ss_hot,
  ff_hot), its spread over corners from 58 to 18 mV; C_l is now 0.158 C_u in stage 1 and 0.168 C_u
  in stages 2-7, with C_b0 larger by the same (C_b unchanged), which puts the code-0 hold level of
  stages 1, 2 and 7 at -10.1 to +5.5 mV at the four corners in that deck (was -34.6 to +31.5).
  `signoff sim` on the schematic, holdg cells -> these (tt/ss_cold/ss_hot/ff_hot) junction_forward
  263.6/309.1/253.6/197.2 -> 115.3/277.1/162.5/50.5 mV; (NMOS gate over VDDA 111/186/162/50, PMOS
  gate under VSSA 115/277/83/-120 mV); follower_vds_margin 533/536/498/528 -> 547/526/482/557 mV;
  follower_current_low/high 1.037/1.042 -> 1.035/1.036, 1.147/1.149 -> 1.160/1.161, 1.220/1.223 ->
  1.221/1.225, 0.942/0.948 -> 0.928/0.930; `residue_settling` 2.85/3.59/3.90/2.59 ->
  2.77/3.45/3.92/2.68 ns; `residue_hd3` -71.3/-59.5/-75.7/-64.5 -> -67.8/-69.5/-65.8/-72.9 dBc;
  `memory` 0.108/0.098/0.081/0.125 -> 0.122/0.083/0.094/0.115%; `stage_gain` G1
  1.742/1.774/1.763/1.712 -> 1.751/1.777/1.768/1.701; `stage_gain` G2 1.731/1.764/1.754/1.692 ->
  1.737/1.768/1.758/1.685; `stage_gain` G7 1.731/1.763/1.754/1.692 -> 1.736/1.768/1.758/1.684; its
  code-0 hold levels (stages 1/2/7) +14.8/+4.9/+1.0 -> +4.3/+3.2/+0.1, -14.5/-22.0/-23.4 ->
  -1.7/-0.5/-0.7, -23.8/-30.0/-32.0 -> -7.6/-4.7/-5.3, +31.8/+19.9/+13.6 -> +5.9/+3.5/-2.3 mV. The
  price is gain at ff_hot: G1 1.712 -> 1.701, G2 and G7 1.692 -> 1.685 (tt and the ss corners gain
  0.004-0.009); its cause is not found yet.
  In a copy of `chain_cm` (the converter with inputs at VCM, plain deck) stage 1 moved from +6.4
  to -5.3 mV at ss_cold and from -59.9 to -76.9 mV at ff_hot, stages 2-7 by -7 to -17 mV: the
  converter's spread over corners (L2) is not the load's tops-on charge and stays.
  Not adopted yet: the whole converter has not been run with it, the drawn stage 1 has neither
  the lift driver nor the new capacitor sizes, and G1 at ff_hot keeps 1 mV of margin in
  `stage_gain`. The cells on main keep attempt 2.
- **What still holds the PMOS gate 277 mV under VSSA at ss_cold (attempt 3's cells).** The load's boot capacitor at
  the start of its sampling: the tie-gate pull-down (MB7-8, on the slow psb) fights the pull-up MB4
  for 0.15 ns and drains the boot capacitor; its bottom plate goes to -0.3 V, and when the tie
  gates rise the input gives 34 fC (a single load stage driven from 100 ohm at ss_cold, 0.2-0.5 ns
  into its sampling). The previous output drops 0.2-0.28 V while its gate switch (0.5 um, about
  0.4 ns to the stack) holds the gate only loosely: in the copy of the deck, 58 mV of dip on
  210 mV settled. Tried: the tie
  gates pulled up only after psb has fallen (MB5 in series with a device on psd): the draw moves to
  the tops-on, where it lands before the lift falls (PMOS gate 424 mV); MB8 and MB2 on a fast ps
  inverter: the draw stays 34 fC. Not fixed: a capacitor from the input to a node that rises with
  psd and falls only in the load's hold (a latch set by psd, reset by hold) would cancel it.
- **Follower current at ss_hot is read on a transient of the bias lines.** In `follower_headroom`
  at ss_hot the flying and level-shift capacitors start from V_batt = 1.70 V (fitted at tt); the
  steady V_batt there is about 1.40 V. Hold current over four times the replica's at code 0,
  by conversion, in a 500 ns run with the input at VCM: 4.24 (0), 2.25 (4), 1.56 (8), 1.20 (12,
  the deck's read at 160 ns), 1.01 (16), 0.88 (22), 0.85 (28), 0.91 (38). vbn moves from 0.20 to
  0.32 V and back with it, so the deck's 1.22 is not a steady figure, and the bias generator's vbn
  loop rings with a period longer than 0.5 us when the flying capacitors load it. At ss_cold
  V_batt moves only from 1.70 to 1.65 V by the read, so the 1.15 there is close to steady. Started instead
  from V_batt = 1.395 V, the same run reads 0.88 (0), 1.03 (12), 1.12 (28), 1.10 (38): the two
  starts bracket the steady ratio at ss_hot between about 0.91 and 1.10 after 0.5 us, and the
  row is not decided by this deck until it starts at the bias lines' steady state at each
  corner or runs for microseconds. Not fixed (deck unchanged): a V_batt start fitted per corner
  moves the read without making it steady; the slow, lightly damped vbn loop under the
  flying-capacitor load belongs to the bias generator.
- **Slower top switches in the next stage (tried by hand, not kept).** With the load stage's
  top-gate pull-up (MBP9, MBN9) at 1 um and 0.5 um instead of 4 um, on top of attempt 2, the NMOS
  gate still rose 320 and 293 mV over VDDA at ss_cold (309 without): spreading the kick over a
  slower edge does not take the charge of the VDDA-reset plates off the output.

## Comparator kick-back in the converter

- **Larger comparator, larger kick on the residue.** With the 8/0.15 um latch pairs and the
  two-unit input pairs, the differential kick-back on a 1.5 kOhm source grew from 8.0 to 22.4 mV
  at ff_hot (`comparator_decision`, kick_mv). In the converter the next stage's comparators
  decide 1 ns before the residue is sampled, and the follower has not recovered by then:
  `chain_cm` at ff_hot moves the code-0 hold level of stages 1-6 by a further -25 to -45 mV on
  the schematic (-40 to -84 mV against -27 to -48 mV with the landed comparator) and by about
  -10 mV more with the comparator extracted, and the `adc` bench at ff_hot fitted stage gains
  of 1.61-1.65 in stages 1, 2, 4 and 6 with SNDR 40.5 dB (landed: 1.686-1.70, 43.6 dB). Input
  units of 3/0.5 um brought the kick to 17.8 mV only. Fix in the bench: the foreground fit
  takes the step that the next stage's decision leaves on each residue apart from the stage's
  gain and folds it into the next stage's weights, which gave 41.6 dB on the same ff_hot
  record. Not fixed in the circuit then; the strobes of stages 2-7 now decide 2-3.7 ns into the
  hold, 2.2-4 ns before sampling (characterisation decks, "Strobes tied to the start of the
  hold").

## Residue stage layout

- **Lanes beside the unit columns (Magic capm.11).** The first array took a column's upper
  bottom-plate group down to the pins by a metal-3 lane in the 1.2 um gap between columns. The
  KLayout deck passed it, Magic's full rules did not (970 errors): metal 3 of another plate must
  stay 1.34 um from a capm, and the lane sat 0.59 um from the next column's units. Fix: the upper
  group leaves over the top of its column and comes back down in metal 2 beside it; metal 2
  under the array meets no capacitor rule.
- **Latch-up distance (LU.2, LU.3).** With one substrate strip under channel A and one n-well
  strip over channel C, the device rows sat 18-20 um from their taps (limit 15 um). Fix: a tap
  island in each row every seven devices, its pin dropped straight to the rail.
- **npc.2 and psdm.1.** The eight-finger follower PMOS (L = 0.18 um) left 0.03 um between the
  npc of its gate contacts, and islands 0.5 um apart in the boot and follower wells left their
  psdm 0.25 um apart. Fix: one npc over a device's gate contacts; 0.7 um between islands.
- **Gate nets routed as any other net: 41.6 fF on gp.** In the first drawn cell gp and gn came
  first in the track order of every channel, so they ran side by side (8.6 fF gp to gn), and
  their metal-3 columns spanned from the NMOS gate channel to the capacitor channel: 22.8 fF off
  C_L's own plate, 6.6 fF of it to vss. Partial fix: the two gate switches of a side share one
  island in the deep n-well's ring next to their follower, a metal-2 bar over the island tops
  joins switch and follower gates, and a metal-4 wire drops to it from a metal-4 bar under the
  C_L columns; empty sites beside the C_L columns. Now 8.6 fF off the own plate (0.64 fF gp to
  gn). Not met (limit 2 fF): 5.4 fF of it is the 33 um metal-4 drop and the straps over the
  array to the substrate, so C_L has to sit beside the followers, with no channel between.
- **C_L's own plates read as wiring.** The metal-4 straps and unit tops over the shared pgp
  plate extract as 13 fF from gp to pgp. It is in parallel with C_L (152 fF), not on C_x, and
  is reported apart from the gate net's wiring.
- **The two sides' capacitor nets on neighbouring tracks.** The capacitor channel ran ap beside
  an and xp beside xn over the array's width: 13.9 fF from ap to an and 13.4 fF from xp to xn,
  a differential load on the gate node. Fix: one side's nets at one end of every channel and
  the other side's at the other, each gate-side net beside its own capacitor's other plate, and
  those columns 1.4 um apart: ap to an now under 0.5 fF, xp to xn 5.7 fF.
- **The drawn stage does not work at ss_cold (drawn_residue_hd3, not fixed).** On the extracted
  cell `residue_hd3` gives -39.4 dBc at tt with a 0.175 V residue (0.30 V on the schematic) offset
  by about -0.14 V, and 3 mV of residue at ss_cold (-18.1 dBc). Cause: the channel router (one
  full-span track a net a channel, a column a net) puts 25 to 85 fF of wiring on nets the
  schematic gave 1-2 fF: 50 fF on ap and an off their own plates, 55-65 fF on the local phases
  psb and holdb, 25-35 fF on the bootstrapped gates and boot nodes, 35-40 fF on the outputs, and
  the two sides' wiring differs. Needed: a placement by function with local routing (each side's
  switches beside its columns, phase drivers beside their loads), not a wider channel router.
- **Boot nets and local phases on the channel router's cell (drawn_residue_hd3).** Taking the
  extracted wiring capacitors off the channel-routed cell group by group at ss_cold: the boot
  nets' 300 fF alone gave -24.6 dBc, the signal nets' 785 fF alone -43.7 dBc, the phases' 183 fF
  alone -59.2 dBc, and all of them 5 mV of residue. In the waveforms psb fell 0.5 ns after ps
  (0.15 ns on the schematic), so the tie gates rose with the top switches rather than before
  them: t was left at 1.9-2.0 V with the ties off, and the boot capacitor, losing charge to the
  pull-down it fought, boosted the gates to 2.0 V instead of 2.3 V. Fix: placement by function.
  Each side's boot devices sit next to the phase drivers with the switches and ties they drive,
  its boot capacitor just over the rail above them, its DAC slices and resets further out and
  its follower at the outer end; the N side is the P side's mirror image. Tracks are packed,
  and the fast nets take the tracks nearest the devices, with free tracks beside them and
  three tracks between two of them; the followers' drains take vdd from their own ring's
  taps and the supply's column stands at the centre, so no vdd track crosses the cell beside
  psb (psb to vdd 4.1 fF, from 12.6). Wiring now: psb 38 fF (was 55), holdb 42 (65), top 24
  (45), tie gates 12.4 (35), top-switch gates 10.2 (24), boot node 14.6 (40), ap and an 34 and
  31 off their own plates (50). `residue_hd3` on the extracted cell: -50.7 dBc at ss_cold,
  -59.8 at tt, -53.4 at ss_hot.
- **Unit capacitors' tops extract to the substrate.** C_L of 29 units on one plate next to its
  follower still gave 1.6 fF from gp to the substrate before any wire (each unit's capm edge,
  whatever the metal 4 over it) and 15 fF to its own plate. Fix: C_L drawn as the schematic's
  one 8.51 um capacitor, its top contacted under a 2 um metal-4 patch straight above the
  follower's gate: gp 3.2 fF in all, 1.5 fF of it to its own bottom plate and 1.75 fF off it
  (limit 2 fF).
- **C_L's pin under the capacitor (capm.8, capm.11).** C_L lies over channel C; its bottom
  plate's pin dropped in metal 3 inside the plate, and where its track fell under the
  capacitor Magic found the via2 under the capm; a pin beside the plate was metal 3 within
  1.34 um of the capm. Fix: the pin on a 0.8 um tab of the plate beside the capacitor.
- **Top switches still on when hold starts (drawn_residue_hd3 at ff_hot).** At ff_hot the row
  read -34.1 dBc: psb rose 0.1 ns later than on the schematic, the ties opened at 6.30 ns
  instead of 6.15 ns and the top-switch gates were still at 1.1 V at 6.50 ns, after holdb had
  fallen at 6.30-6.35 ns, so the hold switches closed on sampling capacitors still tied to the
  input; t also started each sample stuck near 2.1 V. The residue was 0.13-0.18 V at every
  corner (0.30 V on the schematic). Cause: psb, holdb and top carry 38, 42 and 24 fF of wiring,
  which drivers sized for their gates (XIS1N 1/0.5 um, XIS1P 2 um, XNTN1 1 um) cannot move
  inside the 0.25 ns phase gap. Fix: the drivers sized for their wire (next two notes).
- **First sizes for the wire: tt fell to -33.9 dBc.** Each driver scaled by its load's growth
  (XIS1N 2/0.5 um, XIS1P 4 um, XNTN1 2.5 um, XIH1N/P 4/8 um, XIH2N/P 3/6 um, XIH3N/P 2/0.5 and
  4 um) mended ff_hot (-53.2 dBc, residue 0.227 V) but tt read -33.9 dBc, its residue 0.21 V
  flattened at the peaks. In an own deck on the extracted cell at tt (held 0.17 V input): the
  top-switch gates fell at 43.92 ns, 0.1 ns after holdb, because psb, top and the boot's pt
  each took twice the schematic's time; the tie gates reached 2.16 V (2.44 V on the drawn
  structure without wiring); hold fell 0.25 ns after ph under 75 fF of wiring plus the lift
  capacitors, so holdg rose 0.33 ns after ph and the gate switches were still on when the
  reset began. Fix: XIS1N 4/0.5 um, XIS1P 8 um, XNTN1 4 um, XIH2N 6 um, and in each boot XMBP11
  4 um, XMBP12 2 um, XMBP13 3 um: at ff_hot the top gates fall at 43.72 ns, 0.1 ns before
  holdb. At ss_cold both still cross mid-rail within 10 ps of each other; a holdb driver
  halved to 2 um changed the residue by 0.1 mV, and a faster top chain (XIS1P 12 um, XNTN1
  6 um, XMBP11 6 um, XMBP12 3 um, XMBP13 4 um) opened the tops before the ties and lost 9% of
  the residue: not adopted.
- **Weak boot refill (drawn_residue_hd3 at ss_cold).** XMBP1 and XMBN1 (L = 0.5 um, W = 0.5
  and then 1 um) left the boot top 0.2 V under vdd at the end of hold with 50 fF of boot
  wiring, and the boost, 0.65 V instead of 0.88 V, brought the tie gates to 2.18 V against a t
  of 1.19 V at ss_cold: the ties barely conducted, t climbed cycle by cycle and the residue at
  a held input fell from 0.249 to 0.229 V over four cycles. Fix: 2 um at L = 0.15 um: tie
  gates 2.41 V, residue 0.265 V and steady. A 400 fF boot capacitor gave the same; not adopted
  (area).
- **Sampling columns of both sides spread over the whole array.** The common centroid over
  both halves (a b b' a' a' b' b a twice) gave ap, abp and xp channel-D tracks 38-44 um long,
  9 fF from xp to xn, and hold reached xp with 8.7 fF but xn with 4.8, abn with 4.5 but abp
  with 2.0 (its lanes ran beside C_a columns). Fix: each side's columns over its own half,
  b a a b b a a b on the P half and its mirror image on the N half, no hold group leaving
  beside a C_a column: ap 25 fF off its own plate (34), abp 35 (42), hold 55 fF in all (75),
  hold to xp and xn 4.9 and 4.7 fF, to abp and abn 1.5 and 1.4 fF, xp to xn 1.3 fF; the cell
  is 14,299 um2 (14,484).
- **Extracted residue 82-86% of the schematic's, hold level 0.27 V low (not fixed).** With the
  sizes and array above, `residue_hd3` on the extracted cell reads -71.5 dBc at tt, -66.4 at
  ss_cold, -64.6 at ss_hot and -68.3 at ff_hot, with a 0.235-0.256 V residue (0.30 V on the
  schematic). `stage_gain` with the drawn stage 1 (temporary layout key in adc.toml) gives
  gain1 1.450 and a hold level of -269 mV at tt, gain1 1.380 and -262 mV at ff_hot (the
  schematic stage 2 beside it: 1.738 and 1.685), and 15-18 mV of output offset at code 0
  (before: 0.676 and +275 mV at tt, 1.844 with 0.29 V between the sides at ff_hot; the clock
  couplings into the stack are now balanced, see above). Cause, from an own deck at tt
  (held 0.17 V input) on the extracted netlist with groups of wiring capacitors taken off:
  without the phases' and boot nets' 347 fF the residue goes from 0.259 to 0.272 V and the
  hold level from 0.69 to 0.74 V; without the 379 fF on the sampling and gate nets (ap, abp,
  xp, b0p, t, the DAC slices, the flying capacitors, gp and pgp) to 0.300 V and 0.93 V, the
  drawn structure's 0.302 V and 0.97 V. That part is mostly the array's own metal: the metal-3
  plates of abp and b0p carry 35 and 36 fF off their own capacitors, 10 fF of each to the
  substrate; ap 25 fF, t 18 fF, pgp 16 fF. On the stack's nodes these cost gain, and on the
  floating bottom plates they raise t during sampling (1.21 V against 1.08 V), which the stack
  doubles into the hold level. Tried on the netlist, not adopted: moving units from C_b0 to
  C_l lifts the hold level by 12 mV a unit with no gain change over the few units tried (23
  units would be needed; 32 units of lift in the second cut clipped the stack's mid node and
  cost a fifth of the gain);
  xp on the metal-3 plate of C_b gives +1.5% residue and +5 mV. Next: the followers and their
  gate switches beside the phase drivers (ap runs 40 um in channel C to the gate switch at the
  cell's end, psb and holdg 122 um across the cell), and the schematic given the array's
  plate parasitics so that the stack is re-centred there. The offset at code 0 follows the
  couplings that still differ between the sides: the tie gate reaches b0n with 1.6 fF and b0p
  with 0.2 fF, abn-b0n 10.7 fF against abp-b0p 8.9 fF.
- **residue_settling cannot judge an extracted stage 1.** The deck read the followers' drain
  current by device name (@m.xdut.xmfnp...), and the extracted netlist renumbers devices, so the
  run stopped ("no such vector as 'ifol'") and residue_settling and hold_common_mode were not
  measured. Fix: the stage takes its supply through a 0 V source and the deck reads that
  current, mid-sampling, where the two followers are the stage's only static path (47.06 uA a
  follower against 47.02 uA from the devices, tt, schematic); in hold the supply carries about
  15% more than the followers, so the deck no longer prints a hold-to-sampling follower ratio.
  The follower current rows stay on `follower_headroom` (against the bias replica, design
  review L5), and `make crossings` now runs that deck for them.

- **Second cut: C_b sampled against the other side's input, t pulled down by C_t (not
  adopted).** To win back the gain that the drawn wiring takes, C_b0 gave way to C_b1 (25
  units a side), which samples against the other side's input and so holds twice the signal
  (stack gain 2 + C_b1/C_b before the wiring's losses), C_l grew from 9 to 13 units, and C_t
  (22 units on t, driven by topb = NAND(prb, holdb)) takes back the charge that the C_a plate
  metal puts on t. Extracted (stage_gain with a temporary layout key): gain1 1.814 at tt, 1.885
  at ss_cold, 1.880 at ss_hot, 1.725 at ff_hot; drawn_residue_hd3 met; DRC zero, LVS match,
  14,512 um2. The schematic was given the drawn cell's wiring as estimates (1,086 fF) and read
  gain1 1.792 at tt, 1.719 at ff_hot (stage_gain), 1.845 at ss_cold and 1.838 at ss_hot. Not
  adopted, for two faults found on that schematic: (1) `follower_headroom` at ff_hot read stage
  1's follower current at 0.763 of the replica's (0.933 before; row follower_current_low, 0.9).
  Cause: the flying capacitor's plate on fnp carries 16.5 fF to the substrate, charged to vbn
  in hold and shared onto pgp while sampling; with the fnp and fpp estimates taken off the
  figure is 0.955, with the pgp estimates taken off 0.755; the plates drawn the other way round
  (the estimates swapped) give 0.866, and a C_F twice as large with its plate metal 0.765.
  Next: fnp's hold level at pgp's own sampling level (vbp at vg), or a flying capacitor with its
  small plate on fnp and less metal. (2) In the converter at ff_hot (`signoff sim
  signoff/adc.toml adc --corner ff_hot`, with the strobes moved into the hold: characterisation decks below), the 32-level
  calibration left stage 5 at code +1 once, too few for its fit, and the bench stopped: stage
  1's 40 mV of output offset at code 0 (stage_gain z1 0.040 V at ss_cold and ss_hot), from
  wiring that differs between the two sides, shifts the later stages' codes. The offset is
  the router's: the N side's columns and tracks are not the P side's mirror image (gkn to xn
  1.6 fF, gkp to xp 0.2 fF).

- **Drawn boot switch after the voltage-range repair: drawn_residue_hd3 -40.4 dBc at ss_cold.**
  The first cut of the repair drawn into stage1_residue (commit c5cfb4c: DRC zero, LVS match,
  14,681 um2) read -61.5, -40.4, -52.4 and -65.0 dBc at tt, ss_cold, ss_hot and ff_hot
  (`signoff run signoff/first_stage.toml`), against -71.5 to -64.6 before. The ties' gate drive
  over t is what sets the row at ss_cold, and it falls steeply under about 1.0 V: about 27 fF a
  side of wiring on the lifted gates gkp and gtp, which rise as pk, pt, q and topb fall, takes
  0.15-0.2 V from the boost (1.23-1.25 V extracted against 1.43 V without the wiring). Removing
  gkp's wiring alone in the extracted netlist gave -69 dBc; placement orders gave -36 to -40.4 dBc,
  faster gate pull-downs made it worse, and the later schematic's devices (XCT, XMBP19, the final
  sizes) added to that netlist without their wiring gave -49.3 dBc. A 300 fF boot capacitor gave
  -53.0 dBc and 350 fF -57.4 dBc on the extracted netlist. Not adopted: the cell was reverted
  (commit 1ba58c6), so the drawn stage keeps the old switch; the next cut takes a larger boot
  capacitor and the final devices.
- **Drawn boot switch, second cut: XCT, the bottom-plate hold and topb.** Three faults on the
  extracted cell with the final devices and 330 fF boot capacitors (the gate wiring unchanged,
  gkp 13.9 and gtp 14.7 fF): (1) with XNTBN at L 0.5 um topb fell before the gates were up and the
  bottom plates dipped 0.17 V under vss at ss_cold; L 1 um and XMBP2 8 um hold them within 40 mV.
  (2) XCT at the schematic's 10 fF left t 16 mV high and the hold level 19 mV under the old
  switch's at tt (34 and 37 mV without XCT): the drawn ties draw more charge from t; 21 fF brings
  the hold level within 15 mV at tt, ss_cold and ff_hot. drawn_residue_hd3 then reads -66.7,
  -65.6, -75.7 and -73.7 dBc at tt, ss_cold, ss_hot and ff_hot; DRC zero, LVS match, 15,269 um2.
  (3) Not fixed: in `device_voltage` with the drawn stage 1, XNTBP reaches 2.04, 1.94 and 2.13 V
  (V_DS) at tt, ss_cold and ff_hot. Cause: as top falls at the end of sampling it turns XNTBN off
  while the tie and top gates fall, and their couplings kick topb 0.23-0.24 V under vss; topb
  also rises 0.1 V over vdd at ff_hot as the gates lift (XMBP2 V_GS 1.99 V). The schematic cell
  does the same (stage 2's XNTBP 2.02 and 2.11 V at tt and ff_hot), so the fix is the
  schematic's: topb held low until the gates are down.

## Characterisation decks

- **The printed stage gain lumped the next stage's kick-back into it.** The stage-dynamics
  decks drive each stage alone, loaded by a copy of the next stage with its comparators, on the
  real clock generator, bias generator and ladder. In `signoff sim signoff/adc.toml adc --corner
  tt` (extracted comparators, schematic stages) stages 1-6 alone read G and D+- 1.8-4.8% above
  the gain and steps that the bench printed from the converter's calibration record (stage 2:
  1.750 and 300.8 mV alone, 1.682 and 288.3 mV printed), with D/G equal within 0.5%. Cause: the
  printed figures came from the plain fit r = G v - D(d) + o, while the next stage's comparators
  leave a step of 3-5 mV on the residue that goes with their own decision, pulling large
  residues in; the plain fit takes that step as a lower gain and smaller DAC steps. The fit that
  takes the step apart (two terms on the next stage's code), which the weights already used,
  gives 1.709, 1.747, 1.750, 1.735, 1.762, 1.735 and 1.734 for stages 1-7 on the same record,
  and the isolated stages agree with it within 1.2% in G and 1.3% in D+-. Fix: the bench prints
  the stage's gain, DAC steps and misfit from that fit (`gain{k}`, rows `stage{k}_gain`) and the
  plain fit beside it (`plain_gain{k}`). Refitted so, CI commit 6a98bc3's records meet 1.70 in
  every stage at tt, ss_cold and ss_hot; at ff_hot stages 1, 2, 4 and 6 read 1.670, 1.601,
  1.596 and 1.574 (misfit 2.7-4.8 mV), lower than the plain fit's 1.617-1.631, so those rows
  stay pending.
- **Even stages sampled while the next stage's kick still rings.** In the even stages'
  isolated records (`make characterise` at tt, schematic comparators) the next stage's strobe
  (`so`) kicks their residue 0.6-0.7 ns before it is sampled and the residue still rings by
  5-10 mV with a 0.25 ns period when p1 falls, while the odd stages' residue, kicked by `se`,
  is back within 0.2 mV 0.3 ns before p2 falls; reading stage 2 at 30 ps, 0.3 ns and 1 ns before
  p1 falls gives G = 1.792, 1.616 and 1.787. The gain the next stage takes depends on where in
  the ringing it samples; this is the likely cause of the even stages' low gain and large
  misfit at ff_hot. (The odd stages' settled residue holds at tt only: at ff_hot stages 1 and 3
  alone read 1.676, 1.724, 1.671 and 1.692, 1.747, 1.685 at the same three instants.) Fixed by
  the later strobes below.
- **The ringing is the next stage's comparators' kick.** The even stages' dynamics deck at tt
  (`make characterise`'s models, schematic cells) run again with each load stage's comparators
  and encoder taken out (its residue network alone at code 0, 10 fF for the comparator inputs):
  the residue of stages 2, 4 and 6 no longer moves in the last nanosecond of hold (98.93-98.99
  mV from 1 ns to 0.1 ns before p1 falls), and G reads 1.7655-1.7679 whether it is read 30 ps,
  0.3 ns or 1 ns before p1 falls (1.792, 1.616 and 1.787 with the comparators). The misfit
  stays 3.6 mV, so it does not come from the kick. Next: less kick-back from the comparator
  (neutralising capacitors across its input pair, or a small preamplifier), or an earlier
  strobe of stages 3, 5 and 7 by more than the two gate delays tried.
- **At ff_hot the even stages' kick-back step has the other sign.** The kick-aware fit of CI
  commit 6a98bc3's ff_hot record gives stages 1, 3 and 5 the usual inward step when the next
  stage decides (-5.9 to -3.0 mV for its +1 code, +4.3 to +6.3 mV for its -1 code) and gains of
  1.670-1.791, but stages 2, 4 and 6, whose residue the `so`-strobed comparators of stages 3, 5
  and 7 read, an outward step (+2.5 to +3.5 mV and -1.5 to -4.0 mV) with gains of 1.574-1.601
  and 4.4-4.8 mV of misfit. A step that changes sign with the corner is what a residue still
  ringing from the kick when it is sampled gives (previous note): the next stage takes it at a
  different point of the ringing. Not fixed.
- **Runs outside the sign-off integrated by another rule.** The sign-off writes signoff/adc.toml's
  `[spice]` options (`method=gear klu`) into the header of every run; benches/characterise.py,
  run outside it (`make characterise`, `make mismatch`, `make mismatch-stages`, `make demo`),
  wrote only the model section, temperature and supply, so its calibration, dynamics and
  conversion decks (which set only `klu` themselves) ran on the trapezoidal default. In `make
  mismatch-stages` so run (seed 21) the settling error read -2.1 to -2.9% in every stage,
  against -0.4 to -1.0% in the sign-off's runs at tt, and stage 1's gain 1.740. Fix: the header
  outside the sign-off carries `.option method=gear`: the same seed then reads -0.54 to -1.16%
  and 1.709. The mismatch records were made again with it; the converter runs of `make
  mismatch` in doc/mismatch.md were made before the fix.
- **The third-order term is loosely fitted.** h3 reads -0.14 to -0.77 /V^2 in `make
  characterise` (schematic comparators) and +0.22 to +0.39 /V^2 in the sign-off run at tt
  (extracted comparators), where the fits' misfit is 1.0-4.5 mV: over the residues' +-0.18 V
  the cubic term is at most 1-3 mV, the size of the misfit. The model is to carry it as a
  small term with that spread; a wider residue range (an input past the thresholds with the
  code forced) would pin it better.
- **An earlier `so` strobe (tried, not adopted).** `so` taken from ckb and p1m by one NOR and
  one driver, two gate delays earlier than the NAND on ckf and its two inverters: the kick
  starts 0.1 ns earlier, but the even stages' residue still rings through 0.1 ns before p1
  falls, and their isolated gain stays 1.788-1.792 (dynamics_even at tt on a copy of the cells).
  The ringing lasts about 0.6 ns after an odd-stage strobe against 0.4 ns after an even-stage
  one; its cause (the follower held in p1 against the one held in p2, or the load's sampling
  switches) is not found yet.
- **The kick is a common-mode charge step that the followers take over 1 ns to recover from.**
  The `dynamics_even` deck of benches/characterise.py run with stage 2 alone and its follower
  gates, the load's switch gates and plates, and the load's comparator tails and drains saved, on
  the header and cells that `signoff sim signoff/adc.toml adc --corner tt` (and `ff_hot`) writes
  (extracted comparators): `so` rises 0.61 ns before p1 falls at tt and 0.45 ns at ff_hot (`se`
  0.71 and 0.55 ns before p2 falls). At the strobe the load comparators' tails fall from 0.6 V to
  0 and their drains from 1.8 V to 0 within 0.3 ns; both residue lines drop about 80 mV together
  within 0.1 ns, and the followers' floating gates (gp, gn and, through C_L, pgp, pgn) fall 60-70
  mV with them, so the follower restores the common mode only over 1-1.5 ns. The differential
  residue dips 8.5% (175 to 160 mV: the input pairs' channels put about 50 fF on each line, a
  charge in proportion to the line's voltage) and rings with a 0.25-0.3 ns period on the way
  back. The load's bootstrapped switch gates follow the lines and do not ring of their own.
  Stage 2's G read 30 ps, 0.1, 0.2, 0.3, 0.5 and 1 ns before p1 falls: 1.771, 1.735, 1.626,
  1.748, 1.640, 1.758 at tt; 1.606, 1.544, 1.653, 1.690, 1.688 (0.5 ns), 1.688 at ff_hot. The
  odd stages meet the same kick 0.1 ns earlier (`se` has one gate less after the clock edge, p2
  one inverter more); that, not a different follower, is the likeliest reading of "the ringing
  lasts longer after `so`".
- **An earlier strobe through a longer phase delay (tried, not adopted).** With the strobes left
  on the clock edges, a longer delay from the clock to the phases moves the kick earlier. One RC
  with 14, 21, 40 and 60 kOhm (`so` 0.95, 1.28, 1.98, 2.48 ns before p1 falls at tt): stage 2's G
  read 30 ps, 0.3 ns and 1 ns before p1 falls spreads by 0.55%, 1.7%, 0.75% and 0.18% at tt; at
  60 kOhm and ff_hot (2.0 ns) 1.7033, 1.7020, 1.7139 (0.7%). Two sections of 28 kOhm and 50 fF
  (3.05 ns at tt, 2.30 ns at ff_hot): stages 2, 4 and 6 within 0.37% at tt and 0.19% at ff_hot.
  But at ss_cold that delay is 4.24 ns, the strobe comes 1.9 ns into the hold, and the residue is
  still up to 80 mV from its final value there (stage 2, inputs of +-0.9 of full scale): a
  quarter of the reference, with no room for the comparator's offset. Cause: tied to the clock
  edge, the delay's 1.8:1 spread from ss_cold to ff_hot puts the strobe earliest in the hold
  where the residue settles slowest. It also moves every phase 2.5 ns later against the clock
  and the logic's capture edges.
- **Dummy input devices on the strobe (tried, not adopted).** Two lvt devices of 3.6/0.6 um on
  each input line of every stage, source and drain on the stage's strobe (channel on while the
  strobe is low, off as it rises), to hand back the charge that the input pairs take: their gate
  load slowed `so` to a 0.25 ns edge, their charge came back before the tails fell (+80 mV on
  both lines, then -50 mV), and stage 2's G read 1.7374, 1.7922 and 1.7493 at tt (30 ps, 0.3 ns,
  1 ns) and 1.5478, 1.6299 and 1.6939 at ff_hot: worse than without them.
- **A strobe that is the delayed phase itself drops the DAC (first cut of the fix).** `so` = p1
  delayed 2.6 ns (and `se` = p2 delayed) reset the comparators 2-3.6 ns into their own stage's
  hold; the encoder drives the DAC slices from the comparators' raw outputs, so the slices let
  go and stage 2's residue at ss_cold ended at 1.7 times its input with no subtraction (447 mV
  for 262 mV). Fix: the comparator resets as its stage starts sampling, as before, and stays in
  evaluation through that stage's hold.
- **Strobes tied to the start of the hold (fix).** `so` = not(p1 and not p1d), `se` = not(p2 and
  not p2d), with p1d and p2d the phases delayed by two poly RC sections of 22 kOhm and 50 fF, each
  sharpened by two inverters (cells/clock_gen.spice). The comparators of stages 3, 5, 7 (and 2, 4,
  6 and the flash) reset as their stage starts sampling and are strobed 2.65 ns into the hold of
  the residue they read at tt, 1.98 ns at ff_hot, 3.72 ns at ss_cold: 3.28, 4.00 and 2.21 ns
  before it is sampled. The corner spread now goes the right way: latest in the hold where the
  residue settles slowest. `dynamics_even` (stages 2, 4, 6 together, extracted comparators), G
  read 30 ps, 0.3 ns and 1 ns before p1 falls: at tt 1.7516, 1.7508, 1.7469 (stage 2; 4 and 6
  within 0.0002 of it), spread 0.27%; at ff_hot 1.7239, 1.7243, 1.7244 (stage 6: 1.7247, 1.7252,
  1.7253), spread 0.03%, misfit 1.5-1.6 mV against 4.4-4.8 mV in the converter before. Stage 2
  alone at ss_cold: 1.7754, 1.7746, 1.7873 (the 1 ns read is 1.2 ns after the kick). The residue
  moves between the strobe and sampling by at most 6.2 mV at tt, 17.2 mV at ff_hot and 1.3 mV at
  ss_cold (stage 2 alone): the trip error the earlier decision costs, against a quarter of the
  reference (77 mV at stage 2 at tt, 81 mV at ff_hot; with the offset, ladder, common-mode and
  noise terms of the stage-1 budget, 54 mV, 71 mV at ff_hot). The phase gaps widened from 0.21 to
  0.28 ns at tt and from 0.17 to 0.22 ns at ff_hot (p1 5.94 ns wide at tt, 6.01 before); the clock
  to the phases is unchanged (0.97 ns to p1 falling at tt). The stage-7 read of the benches now
  takes the flash strobe's last rise in stage 7's hold instead of the one nearest the hold's end,
  which lies over a quarter period away at ff_hot. Against the clock-edge strobes, in the same
  decks at ff_hot (30 ps, 0.3 ns, 1 ns): stages 2, 4, 6 read 1.5928, 1.6172, 1.6842; 1.5837,
  1.6170, 1.6834; 1.5545, 1.6135, 1.6793, and the odd stages rang too: stage 1 1.6763, 1.7239,
  1.6709; stage 3 1.6918, 1.7469, 1.6849; stage 5 1.6911, 1.7562, 1.6846. With the fix the odd
  stages read 1.6689, 1.6695, 1.6696 (stage 1); 1.7003, 1.7008, 1.7009 (stage 3; stage 5 within
  0.0001) at ff_hot and 1.7135, 1.7130, 1.7092; 1.7567, 1.7562, 1.7525 at tt. Stages 3 and 5
  settle at 1.700 at ff_hot, on the limit. In the converter (clean-clone CI run of commit
  da0a2c5, kick-aware fit) stages 2-6 read 1.706-1.712 at ff_hot with 0.6-2.0 mV of misfit (4.4-4.8
  before), stage 7 1.796 and stage 1 1.681; 1.738-1.782 in stages 2-7 at the other corners. The kick still leaves a slow
  tail: the settling figure (the residue against the same conversion clocked at half the rate,
  where the strobe comes 9.5 ns before sampling) reads -0.78 to -0.94% for stages 2-7 at tt,
  -0.20% before, and -0.51 to -0.58% at ff_hot (stages 2 and 3 alone), -0.30 to -0.38% before, so
  the gain read at the run's rate is about 0.7% under the fully recovered one. Stage 2 alone at
  ss_hot: 1.7480, 1.7454, 1.7438 (clock-edge strobes: 1.7704, 1.6748, 1.7532), settling figure
  -1.86% (-2.06%). At 100 MS/s and tt, where the strobe comes 2.16 ns before sampling: 1.7362,
  1.7348, 1.7455 (1.7651, 1.7386, 1.7516), settling figure -2.02% (-0.86%): there the kick's slow
  tail costs about 1.2% of the gain read at the rate.
- **With the kick gone from the sampling instant, the later stages' hold level sits high.** In
  the same CI run the code-0 hold level of every stage is within +-25 mV at ff_hot (-6.6 to +24.9
  mV; -85 to -18 before) and stage 1's at every corner, but stages 3-7 read +31 to +38 mV at tt
  (-35 to +15 in the CI run of commit 94b2317) and stages 2-7 +36 to +63 mV at ss_cold and
  ss_hot: the next stage's kick had been pulling the sampled level down by 25-70 mV, and the
  stack's level had been centred with it in place. The spread over the four corners is 30-60 mV
  a stage, so a shift of about -38 mV would put stages 2-6 inside the window at every corner
  and leave stage 7 at about +-29 mV. The block deck does not show it: `stage_gain` reads stage
  2's code-0 level at -20 mV at ss_cold where the converter reads +43. Not fixed yet.
- **A smaller lift in stages 2-7 (tried, not adopted yet).** C_l from 47.5 to 31.5 fF in
  cells/residue_stage.spice, C_b0 larger by the same so that C_u stays 250 fF; `signoff sim
  signoff/adc.toml adc --corner tt` on a copy of the cells of commit 2bddbe4, its calibration
  record refitted: the code-0 hold level of stages 2-7 moved from +23.9..+38.0 to -35.4, -52.7,
  -58.0, -62.4, -64.8 and -67.2 mV (shifts of -59 to -105 mV, growing down the chain, as each
  stage passes part of its input's level on), the gains 1.751-1.770 and stage 1 unchanged
  (1.698, +1.0 mV). The shift is too large. Scaled to about 6.5 fF less (C_l near 41 fF), the
  same sensitivities put stages 2-7 within a few mV of VCM at tt, within +-22 mV at ss_cold and
  ff_hot for stages 2-6, and stage 7 near -43 mV at ff_hot: a first estimate. Run so (C_l 41
  fF, W = L = 4.342 um; the same command on a copy of commit baff324's cells, calibration record
  refitted): stages 2-7 at +0.1, -3.3, -2.2, -5.3, -6.5 and -6.2 mV at tt, gains 1.749-1.752,
  stage 1 1.697 and +1.5 mV. Not adopted yet: the other three corners and the whole sign-off
  are still to be run with it.
- **The slow cycles' input stepped after the new strobe.** The dynamics decks stepped each stage's
  input at 0.12 or 0.62 of the cycle, so in the two slow cycles (twice the period) 3 ns after its
  sampling phase's clock edge instead of 1.5 ns; with the strobes 1.98 ns into that phase at
  ff_hot, stage 2's comparators decided on the previous input there, applied the opposite DAC step
  and the settling figure read -74%. Fix: the input steps 0.12 T after the sampling phase's clock
  edge in every cycle, as the previous stage's residue appears as that phase starts; the run's own
  cycles are as before.
- **Memory reads larger in the stage-dynamics deck than in the memory deck.** At tt
  (`signoff sim signoff/adc.toml adc --corner tt`, commit fecdd7b) the dynamics decks read stage
  1's memory as -0.20% and stages 2-7's as -0.15 to -0.19% (0.06 of full scale after +0.9 and
  after -0.9), where the `memory` deck behind row memory_eps reads 0.117% at its worst corner
  for stage 1. The memory deck clocks the stage with ideal phases and sets the DAC code from a
  source 1.5 ns into hold; the dynamics decks use the clock generator, the comparators and the
  encoder. With the bias generator of design review P1 and the delayed gate phase (commit
  f7005b4, the same run at tt) the dynamics decks read -0.10 to -0.15%. The row stays on the
  memory deck; the converter-like figure is printed by the `adc` bench at every corner
  (`eps{k}_pct`).

- **A kick-back term the record could not tell from a DAC step (conversion at ss_hot).** In the
  clean-clone CI run of commit 887a502 (the 8 um bottom-plate hold) the conversion read 33.5 dB
  at ss_hot against 38. Cause: in that corner's calibration record every conversion that left
  stage 5 at -1 left stage 6 at +1 and no other did, so the kick-back column [d_6 = +1] equalled
  stage 5's DAC column, and least squares split the step between them: D- of stage 5 273.2 ->
  136.6 mV, stage 6's +1 weight 0.20 LSB for 1.96. Fix: the fit leaves out a kick-back column
  that lies within three conversions of a function of the stage's own codes, or that leaves the
  terms dependent, and its step stays in the DAC step as in the plain fit (`kicks_left_out`
  counts them). Refitted so, the same run's records give 42.15 dB at ss_hot and the same
  43.30, 42.51 and 42.61 dB at tt, ss_cold and ff_hot (stage 5 at ss_cold also leaves one
  out).

## Boot switches and the devices' voltage range

The kit models its 1.8 V devices to 1.95 V between any two terminals. `device_voltage` (stage 1
and a real stage 2 with the clock generator, fourteen full-swing conversions) printed 2.64 V
(V_GS), 2.63 V (V_GD) and 2.45 V (V_DS) at tt on the boot switches as they were. Each attempt
below was run with `signoff sim signoff/adc.toml BENCH --corner CORNER` on the schematic cells, at tt
unless another corner is named.

- **Lift pmos with its gate on vss for the whole sampling phase.** XMBP4 and XMBP9 had their
  gates pulled to vss while their sources rode the boot capacitor's top (input plus VDDA), and
  XMBP12 took the whole lift between drain and source. Fix: each lift gate goes to the bottom
  plate, which sits at the input once the ties are up, and a boosted keeper holds it there; the
  top-gate pull-down has a vdd-gated cascode (XMBP16).
- **An nmos gated by VDDA cannot reach the input.** With the top-gate lift pulled to the bottom
  plate by an nmos on top, that device had 0.7-1.0 V of gate drive over an input at 0.8-1.1 V
  with its body at vss; the tops came on 3.5 ns late and `residue_settling` read a gain of 8.3.
  Fix: the lift gates are pulled down before the boost, while the bottom plate is still at vss.
- **The top-gate lift held the whole boost through the reset.** With the ties lifted at the
  start of sampling and the tops only after the 0.5 ns reset, XMBP9 sat between the boosted top
  plate and a top gate near vss: 2.31-2.40 V between drain and source, as in the old switch.
  Fix: the boot capacitor stays on vss through the reset (XMBP2 on topb), and tops and ties are
  lifted together as the reset ends, through one series pair (ps, then top) to the bottom plate.
- **Lifting at ps loaded the input.** Lifting the tie gates to VDDA at ps, with the bottom plate
  held, turned the bottom switch on against its pull-down: the input fell from 1.17 to 0.95 V
  and the bottom plate sat at 0.6 V through the reset. Fix: the lift waits for top.
- **The ties' channels now form from t.** Formed after the reset instead of during it, the ties
  draw their channel charge from the floating t: t sat 24 mV higher while sampling at tt and the
  code-0 hold level fell 25-35 mV (`stage_gain`, tt and ff_hot). Fix: XCT, 10 fF from t to topb,
  which falls once t floats; hold level 13.0 and 4.1 mV for stages 1 and 2 at tt (16.4 and 6.6
  before), 19.2 and 6.8 mV at ff_hot (32.9 and 21.0 before).
- **Bottom plate under vss as the gates lift.** The lift draws the gates' charge (about 50 fF to
  2.5 V) from the boot capacitor, and that current returns to the bottom plate through its hold
  device from vss; with 1 um on a quickly falling topb the bottom plate went to -0.28..-0.37 V,
  and every device between it and a VDDA node saw 2.1-2.2 V. The old switch dipped as much
  (-0.27 V), with no device across it. First fix: XMBP2 4 um, on a topb that XCT and the
  bottom-plate switches slow to about 0.2 ns after top; ps-gated devices stay off the bottom
  plate as it is pulled down (XMBP5, XMBP10 in series with XMBP18), and XMBP19 holds pk at VDDA
  through the reset. The plate still dipped 0.20 V at tt and 0.35 V at ss_cold, and pk with it:
  XMBP6 and XMBP19 at 1.96 V (tt) and 2.03 V (ss_cold). Fix: XMBP2 8 um; the plate dips
  0.06-0.08 V, and the largest on a boot device is 1.883 V at tt, 1.810 V at ss_cold, 1.794 V
  at ss_hot and 1.949 V at ff_hot (`signoff sim ... device_voltage`, commit 0a77296). At ff_hot
  that is pk lifted 54 mV over VDDA as ps rises and turns XMBP6 off, across XMBP14 and XMBP4;
  XMBP19 at 2 um took it to 1.942 V but cost 4 dB of `residue_hd3` at ss_cold (-66.2 dBc) and
  60 ps of `residue_settling` at ss_hot, and is not adopted; XMBP6 at 1 um (less charge on pk
  as it turns off) took it to 1.940 V but `residue_hd3` to -55.4 dBc at ss_cold and -59.9 dBc
  at ff_hot; pk is then pulled to VDDA more slowly as ps falls, just before the sampling
  instant (not analysed further). Not adopted either: a buffered copy
  of topb for XCT let topb fall sooner and the bottom plate dip again (2.07 V); a slower topb
  (L = 0.8 um) held hard once down brought the boot devices to 1.88 V at tt and 1.81 V at
  ss_cold, still 1.98 V at ff_hot, but cost stage 2 a further 0.3-0.5% of gain in `stage_gain`
  (1.6823 at ff_hot); XNTBN at 2 um beside the 8 um hold let topb fall early, and the boot
  devices reached 2.02 V at tt and 2.10 V at ss_cold.
- **Not fixed: edges past the rails outside the boot switch.** With the boot switch repaired,
  the largest voltages in stages 1 and 2 are 2.08 V at tt, 2.07 V at ss_cold, 1.99 V at ss_hot
  and 2.14 V at ff_hot (commit 0a77296), at switching edges, each from a node that leaves the
  rails: the hold-gate pull-down XIH3N (L 1 W 1) puts its channel charge on the lightly loaded
  holdg as hold falls, 0.23-0.31 V under vss (XIH3P, XMH3P); the DAC slice plates, bottom plates
  of C_d, follow the top plates' fall at the end of hold against their 1 um pull-downs, 0.25 V
  under vss (XDBP2N, XDBP2P); topb is taken 0.25 V under vss at the sampling instant (XNTBP) by
  the bottom plates' fall through XMBP2's overlap and t's through XCT; the stack rides 0.2 V
  over VDDA in hold, lifted by C_l, so the top switches with their gates on vss see 2.07 V at tt
  and 2.12 V at ff_hot (XMSAP), and the follower's NMOS gate overshoots VDDA (row
  junction_forward); the extracted comparators' latch nodes reach 0.13 V over VDDA at ff_hot
  (2.09 V); a series node of the stage encoder sits 0.19 V under vss at ff_hot (2.08 V). Tried
  and not adopted (`signoff sim`, commits 3f65165 and its revert): XIH3N at L 0.42 W 0.42 (the
  same W/L) kept holdg within 0.06-0.10 V, XDBP2N at 2 um the slice plates within 0.16 V, and
  XNTBN at L 0.25 W 0.5 took 20 mV off topb's dip; together they took V_DS to 2.03 V at tt and
  2.12 V at ff_hot, and met the block rows, but the converter's `adc` bench at ff_hot stopped
  (stage 7 saw code +1 twice and -1 eight times in the calibration record, too few to fit its
  kick-back terms). With the holdb-gated slice switch at 2 um as well, it ran, but stages 5 and
  6 fell to 1.696 and 1.693 against 1.70; XIH3N with XNTBN, and the slices alone, each kept
  stages 2-6 at 1.703-1.711 in that bench. Rows
  device_vgs, device_vgd and device_vds stay pending.
