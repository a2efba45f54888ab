Design review
=============

Cases found by reviewing the architecture before design (R1-R12), by a second reading of the
plan and the specification (S1-S4), by the review of the first landing (L1-L8), by the review
of the second landing and of its documents (M1, M2), and by the project's own runs since
(P1-P4). Each row names the run or test that covers it; a case whose part is not built yet says
so and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - case
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - Stage gain below 1.65 when the DAC capacitors and gate parasitics carry no signal:
       the flash step refers to 0.6-0.9 LSB at the input, missing codes.
     - blocks DNL
     - DAC slices inside C_b of the stack, gates precharged, C_u = 150 fF, C_x <= C_u/18.
     - ``adc`` prints gain1-gain7 at every corner, rows ``stage1_gain`` to ``stage7_gain``;
       ``stage_gain`` deck for stages 1, 2 and 7.
   * - R2
     - Residue common mode sinks stage by stage and moves the dual-pair thresholds.
     - breaks function
     - Gates precharged to vg, stack code-0 level at vg, every threshold pair centred on VCM.
     - ``adc`` rows ``stage1_hold_cm`` to ``stage7_hold_cm`` (+-25 mV, code-0 conversions).
   * - R3
     - Follower memory: trapped gate-source charge adds eps times the previous residue.
     - blocks conversion
     - Follower idles at its quiescent point through sampling.
     - ``memory`` deck, row ``memory_eps`` (<= 0.2%).
   * - R4
     - Follower current starved by charge sharing on C_L.
     - blocks settling
     - C_L permanently between the gates, refreshed by a flying capacitor.
     - ``follower_headroom`` prints the hold-phase follower current of stages 1, 2 and 7 over
       the bias replica's, scaled by the width ratio; rows ``follower_current_low`` and
       ``follower_current_high`` (0.9-1.1).
   * - R5
     - Follower headroom at ss_cold: the PMOS gate bias would need to be below 0 V.
     - blocks ss_cold
     - VCM = 0.55 VDDA, single-type switches on each gate node, V_batt from replicas.
     - ``follower_headroom`` prints the least V_DS - V_DSAT of both followers of stages 1, 2
       and 7 over +-0.15 V a side and the gate levels beyond the rails; rows
       ``follower_vds_margin`` (>= 50 mV) and ``junction_forward`` (<= 250 mV).
   * - R6
     - LMS update of the minus weights has the wrong sign.
     - breaks trim
     - Signed regressors in the engine.
     - not built yet: logic step (pending ``adc_lms``).
   * - R7
     - One monotonic trim ramp confounds w_0 with w_1-.
     - blocks DNL
     - At least 16 up/down passes, step halved after the fourth.
     - not built yet: logic step (pending ``adc_lms``).
   * - R8
     - Trim ramp over-ranges at low supply.
     - blocks DNL
     - FS = 0.351 VDDA, triangle within +-0.95 FS, updates frozen at end codes.
     - not built yet: model step (pending ``model``).
   * - R9
     - Stage-1 thresholds move with the input common mode.
     - breaks function
     - Input common mode VCM +- 50 mV, VCM as a pin, 10 mV in the threshold budget.
     - ``comparator_cm`` deck at ss_cold and ff_hot, row ``threshold_cm``.
   * - R10
     - The whole-ADC run does not fit the CI time.
     - plan not feasible
     - All 21 trip points in one deck, ``minutes = 75`` on the long benches.
     - Bench times recorded in ``doc/bench_times.md``.
   * - R11
     - The corrected sum wraps at full scale.
     - breaks function
     - Q8.9 accumulation, then saturation.
     - not built yet: logic bench (pending ``logic``); the sum saturates in ``rtl/adc_correct.sv``.
   * - R12
     - A sine at phase 0 balances a comparator exactly.
     - risk
     - Phase offset of 0.37 sample periods of the input's phase grid.
     - ``adc`` stimulus.
   * - S1
     - At ss_cold the plan's code-0 NMOS gate level (1.60 V) needs vb = 1.76 V, above VDDA,
       because the parked DAC slices pull the stack below vb.
     - breaks function at ss_cold
     - The DAC slices sample the input against VSSA (they carry its common mode), and a lift
       capacitor on each C_b top plate is driven from VSSA to VDDA as hold starts, so vb stays
       under VDDA (1.63 V at tt).
     - ``residue_settling`` prints vb; ``adc`` rows ``stage1_hold_cm`` to ``stage7_hold_cm``
       (+-25 mV) hold the level in the converter; ``bias_startup`` prints vb at every corner.
   * - S2
     - The model applies the follower's cubic term to the stage input instead of the residue,
       about 2 LSB of distortion that the circuit does not have.
     - blocks model rows
     - The model's stage equation puts h3 = g3/G^3 on u = G v - D(d) (``doc/model.md``).
     - not built yet: model step (pending ``model``).
   * - S3
     - Stage 1's DAC first applies the previous sample's decision held by the SR latch.
     - blocks settling
     - The encoder gates the DAC drive with the comparators' raw outputs, low until the
       comparison resolves, so the DAC sits at code 0 until then.
     - ``residue_settling`` with the real comparators and encoder, including a case 10 mV past
       each threshold after the opposite code.
   * - S4
     - REF_WORD is called the ideal code, but the engine subtracts a zero-centred y from it.
     - breaks the trim
     - REF_WORD is unsigned offset binary on the DOUT scale (64.0 for 0 V) and the engine forms
       e = REF_WORD - 64 - y (``doc/logic.md``).
     - not built yet: logic step (pending ``adc_lms``); its bench checks known words at the pins.
   * - L1
     - ``bias_startup`` measured nothing: ``>`` inside ``let`` is a redirection, so a bias
       generator that never starts printed 0 and passed.
     - blocks the start-up row
     - Comparisons with ``gt``; vg, V_batt, vb and VCM each within 1% of its own final value,
       and a run whose core draws under 20 uA or whose loops miss their targets prints 1000 us.
     - ``bias_startup`` at every corner; the fault ``bias_startup_device_removed`` (no start-up
       device) prints 1000 us and fails the row.
   * - L2
     - The hold common mode of the row's single-stage deck is not the converter's: the
       converter's stages sit at -60 to +70 mV from VCM over corners.
     - blocks a row in the converter
     - Not fixed. The tie node t enters the hold level with a gain of -1.45 and the slices pass
       0.4 of each stage's error on; three attempts are in ``doc/failures.md``. The
       comparator's kick-back adds to it.
     - ``adc`` rows ``stage1_hold_cm`` to ``stage7_hold_cm`` (code-0 conversions of the
       calibration record); ``chain_cm`` (the converter with inputs at VCM) for design.
       Pending.
   * - L3
     - Stage-1 gain falls under 1.65 once the gate net is drawn.
     - blocks a row after extraction
     - Not adopted yet: C_u 350 fF met the gain in ``stage_gain`` but failed ``memory`` at
       ss_hot (``doc/failures.md``).
     - ``adc`` rows ``stage1_gain`` to ``stage7_gain`` (1.70-1.9); ``stage_gain``. Pending.
   * - L4
     - Comparator offset margin inside the 13% scatter of a 30-sample sigma.
     - risk to a locked row
     - Latch pairs 8/0.15 um in two units a side, input and threshold pairs two 3.6/0.6 um
       units each, common centroid with dummies. The kick-back on the inputs grew about three
       times.
     - ``comparator_offset`` (30 seeds) at every corner, on the drawn and extracted comparator.
   * - L5
     - Follower headroom and current were claimed, not measured.
     - review record
     - A headroom deck for stages 1, 2 and 7; the gate switches close on a delayed hold phase
       (holdg), so the follower gates meet a lifted stack.
     - ``follower_headroom``: rows ``follower_vds_margin``, ``junction_forward``,
       ``follower_current_low`` and ``follower_current_high``. ``junction_forward`` stands
       pending: it reads 254-309 mV at tt, ss_cold and ss_hot, where the next stage's
       reset plates and boot capacitor draw charge from the output at hold start (three
       attempts in ``doc/failures.md``; the third, not adopted yet, gave 115-277 mV). The
       follower current is met at every corner once the deck starts from the bias generator's
       own operating point (see P1).
   * - L6
     - Loop stability not shown; a loop out of its range shows no overshoot.
     - specification check
     - Loop gain by Tian's injection at a 0 V probe inside each loop; the vbn loop gets a PMOS
       output stage and the vb loop a longer input pair and a 25 uA source, so each sits
       within its range at every corner.
     - ``loop_stability`` prints phase margin, unity-gain frequency and regulation error of
       each loop at every corner; row ``loop_stability``.
   * - L7
     - CI time: 47 min a corner for the whole-ADC bench (56-68 with the extracted
       comparators; one corner past its 75-minute limit on the CI machine).
     - plan not feasible as it stands
     - The characterisation decks (the calibration record through the whole converter, the
       trip points, and two stage-dynamics decks that drive each stage alone) and the
       conversion in two 32-sample parts run side by side; the transistor decks carry no
       logic, and the correction logic runs under d_cosim on the recorded bits. G and D+-
       come from the converter's own record, with the next stage's kick-back step fitted
       apart; the isolated stages agree with them within 1.3% at tt.
     - ``adc`` prints every deck's points and seconds and every stage's figures;
       ``make characterise`` the same decks alone at tt. Times in ``doc/bench_times.md``.
   * - L8
     - The VCM pin droops 36-47 mV under its 10 uA.
     - risk
     - A two-stage buffer drives the VCM pin from the ladder tap.
     - ``bias_startup`` prints VCM with 10 uA drawn and pushed; ``loop_stability`` holds the
       buffer's loop, loaded and unloaded; ``make crossings``.
   * - P1
     - Under the residue stages' flying capacitors the vbn loop rings with a period over 0.5 us
       at ss_hot (vbn 0.20-0.32 V, follower current ratio 0.85-1.20 over the first 0.5 us),
       which the small-signal load of ``loop_stability`` does not show.
     - risk to follower_current_high, hold level
     - The loop's real load is the fourteen flying capacitors with the level-shift capacitors
       behind them, averaged C_F + C_L' in series with T C_L'/(C_F (C_F + C_L')) to vbp, 4.8 pF
       in all: 44 deg of phase margin at tt, ss_hot and ff_hot. The output stage now runs at
       12.5 uA (sink 4/1 um, PMOS 10/1 um) with a 30 kOhm Miller zero resistor: 82-90 deg, and a
       seven-stage transient at ss_hot no longer rings. The 0.85-1.20 excursion was the deck's
       start, 0.28 V over V_batt at ss_hot: ``follower_headroom`` now starts its capacitors at
       the bias generator's operating point at each corner, and a 6% wider PMOS replica centres
       the hold current on the replica's over corners (0.93-1.08; failures record, bias
       generator, second cut).
     - ``loop_stability`` loads vbn with that averaged model at every corner, row
       ``loop_stability``; ``follower_headroom``, rows ``follower_current_low`` and
       ``follower_current_high``.
   * - P2
     - The next stage's comparators strobed 0.45-0.6 ns before the residue they read is
       sampled: their kick-back left it ringing by 5-10 mV with a 0.25 ns period, so the gain
       the next stage took depended on the instant (stage 2 alone 1.792, 1.616 and 1.787 read
       30 ps, 0.3 ns and 1 ns before p1 falls), and at ff_hot stages 2, 4 and 6 read 1.57-1.60
       in the converter.
     - breaks stage-gain rows at ff_hot
     - The strobes of stages 2-7 and the flash rise about 2.6 ns after their stage starts
       sampling (two poly RC sections on each phase), 3.3-4.0 ns before the residue is
       sampled, so the follower has recovered; the residue still moves by up to 17 mV after
       the strobe at ff_hot, inside the 1.5-bit redundancy (71 mV of threshold error in all
       against 77-81 mV). The plan's 1 ns lead is departed from (``signoff/pending``,
       plan_strobes).
     - ``adc`` rows ``stage2_gain``, ``stage4_gain``, ``stage6_gain`` (kick-aware fit of the
       calibration record) and its stage-dynamics decks (``settle{k}_pct``); the crossings'
       ``clock_phases`` prints each strobe's delay from its phase and its lead over the
       phase's fall.
   * - P3
     - The characterisation and conversion decks run outside the sign-off (``make
       characterise``, ``make mismatch``, ``make mismatch-stages``, ``make demo``) integrated
       by the trapezoidal rule while the sign-off integrates by gear: settling error -2.1 to
       -2.9% against -0.5 to -1.2%, stage-1 gain 1.740 against 1.709 on the same seed.
     - misleads the mismatch tables
     - The header outside the sign-off carries the sign-off's method (gear).
     - ``make mismatch-stages`` (table in ``doc/mismatch.md``, made again with it).
   * - M1
     - Boot switches held 1.8 V devices at 2.45-2.64 V for every sampling phase: the lift pmos
       gates sat on vss under the boosted top plate.
     - reliability
     - Lift gates taken to the bottom plate, vdd-gated cascode, boost after the reset, bottom
       plate held by 8 um; edges outside the switch still reach 2.14 V.
     - ``device_voltage``: row ``boot_device_v`` (boot devices only), fault
       ``boot_lift_gate_on_vss.patch``; rows ``device_vgs``, ``device_vgd``, ``device_vds``
       (every device, pending).
   * - M2
     - Documents left out that residue_settling omits stage 2's kick-back, what 0.5% is of, and
       that the drawn stage 1 fails the conversion rows and, at ss, settling.
     - misleads the datasheet
     - Documents say so.
     - none (documents); ``signoff/pending`` stage1_residue_extracted.
   * - P4
     - The kick-aware stage fit split a DAC step with a kick-back term when the calibration
       record's next codes followed the stage's own (stage 5 at ss_hot: D- halved, 33.5 dB).
     - breaks a conversion row
     - A kick-back term the record cannot tell from the stage's codes is left out and counted.
     - ``tests/test_chain.py`` (a record whose next codes follow the stage's, both signs);
       ``adc`` row ``conversion`` at ss_hot.
