Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, by reading and
hand calculation. The changes that the first circuits forced on the plan (listed under D
below) were reviewed the same way by one further reviewer, who also ran short simulations on
a copy of the project. A second reading of the plan added the cases under S. Each row gives
the failing case, its severity, the fix, the test or run that covers it, and the present
result. Results name their run; "schematic, tt" means a schematic run at the typical corner.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 15 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - present result
   * - R1
     - Node 1 swings 1.87 times node 2, so with alike cells T1 compresses first, Q rises with
       level and a strong burst latches the core into oscillation.
     - serious
     - T3 compresses first. The plan's rule (T3 overdrive at most 0.6 of T1's) does not hold
       for this cell, see D1. T3 carries a class-A limiter pair, and every inverter is the
       wide-input unit cell, which expands slightly with swing.
     - ook_strong; q_loop_stable; Q against level sweep
     - No level latches the core: the Q against level sweep rings down with the small-signal
       Q after the input stops at tt, slow and fast, with Q rising to 23.3 to 26.9 in the middle
       of the range (make q-level-sweep, 2026-12-25). q_loop_stable is 82.8, 83.8 and 84.3 dB
       at tt, slow and fast. ook_strong reads the last 0 as 1 at tt and fast, because data
       falls 2.71 and 2.75 us after the burst, against the sample at 2.5 us; it is open in
       signoff/pending after three recorded repairs (CI run of 2026-12-25, extracted core).
   * - R2
     - DACs referred to vdd make the Q step and f0 spread far too wide over the crossings.
     - serious
     - Both strings fed from bias_gen's constant-gm current and stand on a threshold replica.
     - cal_q rows; crossings
     - Built so. The crossings run in CI (see W6). cal_q_min is open: the extracted Q at the
       model's calibrated codes is 14.7, 17.9 and 13.8 at tt, slow and fast, and 12.7 to 21.6
       on 19 of 20 seeds (calibration bench, signoff sim of 2026-12-25, model fitted to the extracted core), because the fine Q descent stops early on noise (see R5).
   * - R3
     - A live input during calibration holds osc_det high below threshold and pulls the
       full-Q oscillation.
     - serious
     - The mixer is quiet during calibration, stated as an operating condition in the README.
       data is low until done.
     - model run with a weak carrier
     - Condition stated. data gating checked in logic_bench. make calibration-carrier with a
       20 MHz carrier 15 dB over the output noise raised fail at tt, slow and fast: the coarse
       search ended 2 to 5 F codes high and the Q descent ran 17 to 32 codes past the
       threshold, so the oscillation did not regrow for the fine count (run of 2026-12-25,
       model fitted to the extracted core).
   * - R4
     - The first count opened before the bias and the oscillation were ready.
     - serious
     - Start waits 128 cycles, then for osc_det high over 16 cycles, with a 1024-cycle
       time-out. A count below half its target raises fail.
     - startup; logic_bench (late oscillation, stalled limiter)
     - startup_tuning met, 1 code: the coarse search ends at 48.4 us on F code 60 against
       the trim's 59 (startup, tt, CI run of 2026-12-25, extracted core); logic_bench passes
       the late oscillation and stalled limiter cases
   * - R5
     - The Q descent stopped 1 to 4 codes late and no back-off kept Q within 15 to 28.
     - serious
     - Two-speed descent, back-off 10, benches back off by backoff + 1.
     - logic_bench with a decaying channel; cal_q rows
     - logic_bench passes. Open: on the model the fine descent stops 2 to 7 codes below the
       .ac threshold, because near the threshold the mixer's noise trips the slicer now and
       then (calibration bench, signoff sim of 2026-12-25, model fitted to the extracted core). cal_q_min, cal_q_mismatch and cal_f0_model (fast) are in signoff/pending.
   * - R6
     - The full-Q oscillation runs 1 to 10% from the small-signal f0, which the fine count
       could not allow for.
     - serious
     - Only the coarse bits are counted at full Q. The fine bits are counted at threshold + 3.
     - osc_count; calibration rows
     - osc_count 0.64% (tt), 1.05% (slow), 0.56% (fast) (CI run of 2026-12-25, extracted core). The fine count at
       threshold + 3 is the logic's, checked in logic_bench. On the model, cal_f0_model gives
       0.59% (tt) and 0.72% (slow), and model_agreement 0.03 to 0.05%; at fast threshold + 3 lay
       below the threshold after the early stop of R5 and the error was 2.10% (calibration bench, signoff sim of 2026-12-25, model fitted to the extracted core).
   * - R7
     - The CPU budget left out several runs, so CI could not finish in 30 minutes.
     - serious
     - Benches record their CPU time, the channel stays under 350 MOSFETs.
     - CPU time in the README's results table
     - The channel has 281 MOSFETs. CPU times are in the README.
   * - R8
     - With no input the model and the transistors start from an exact equilibrium.
     - serious
     - Every bench is driven by the mixer model with seeded noise sized from .noise.
     - startup; oscillation
     - Built so (tb/mixer.py).
   * - M1
     - Output noise was taken at 27 C without the common-mode inverters.
     - minor
     - Budget 0.9 mV and 200 mV rms at 1% THD.
     - dynamic_range
     - Pending. The .noise of the slice gives 1.14 mV rms at Q 18.8 (schematic, tt), see D6.
   * - M2
     - Inverter gm/I of 3.5 /V made the filter budget too small.
     - minor
     - Filter budget 3.0 mW.
     - power
     - Measured gm/I is 2.7 /V, so C was lowered to 0.75 pF, see D2.
   * - M3
     - One synchroniser for both edge counters gives +/-2 counts.
     - minor
     - A synchroniser for each edge, fine window 128 cycles.
     - logic_bench
     - Built so. logic_bench passes.
   * - M4
     - A threshold near code 112 leaves too little excess for a 2 us start.
     - minor
     - Threshold between codes 28 and 100.
     - q_tracking; osc_startup
     - Thresholds 76 (tt), 97 (slow), 29 (fast) at the F code nearest 20 MHz, start-up 0.13 to 0.52 us (oscillation, schematic).
   * - M5
     - backoff above the threshold and a step past 127 wrap the code.
     - minor
     - Saturate and raise fail.
     - logic_bench
     - Built so. logic_bench passes.
   * - M6
     - data toggles in calibration, and asynchronous inputs were not synchronised.
     - minor
     - data low until done, synchronisers on every asynchronous input, load read while idle.
     - logic_bench; logic_reset
     - Built so. Both pass.
   * - M7
     - level_up at ss -40 C, vddd 1.08 V and vdd 3.6 V has 0.21 V of overdrive.
     - minor
     - Part of the crossing runs.
     - tb/blocks/level_shift.sp at slow with vdd 3.6 V
     - level_up switches there with a 2.9 ns rise (schematic, slow, vdd 3.6 V).
   * - M8
     - q_loop_stable from a small step at rest cannot fail.
     - minor
     - Redefined as the ring-down of the full-Q oscillation.
     - q_loop_stable
     - Built so. The mixer noise is stopped at the Q step, see the design failures.
   * - M9
     - A squarer in strong inversion gives 10 to 15 mV on the weak case.
     - minor
     - Squarer in weak inversion.
     - tb/blocks/detector_slicer.sp
     - env - env_ref is 42 mV (tt), 59 mV (slow), 27 mV (fast) on the weak level.
   * - M10
     - A 128-way tree selector is over budget, and DAC settling equalled the wait.
     - minor
     - Two-level selector, settling 1 us against the 2 us wait, done after 16 cycles.
     - tb/blocks/code_dac_sweep.sp
     - 41 MOSFETs a DAC, settling 0.52 us (tt) and 0.70 us (slow) with the earlier LSB.
   * - M11
     - The strong burst rings down for 1.5 to 2.1 us after each 1-to-0 edge.
     - minor
     - OOK benches sample each bit 2.5 us in.
     - ook_weak; ook_strong
     - Built so.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 15 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - present result
   * - S1
     - T3 main on the F DAC at a lower overdrive than T1 cannot track gm1 over F code,
       supply and corner, so the threshold leaves the vernier's span.
     - serious
     - T3 main is the same unit cell as T1 and T2, scaled in width, so the ratio holds.
     - q_tracking (project row)
     - Met. The Q DAC now divides the F overdrive above the knee (V1) and every inverter is
       drawn in equal quarter-unit fingers, so the threshold stays within two codes over F
       codes 8 to 119: 53 to 54 (tt), 47 to 48 (slow) and 64 to 65 (fast) (q_tracking,
       extracted core).
   * - S2
     - The fine search over bits 1 and 0 cannot correct a coarse result that is too high.
     - serious
     - The fine search starts 8 codes below the coarse result and searches bits 8, 4, 2, 1
       with saturation, then compares c and c + 1.
     - logic_bench
     - Built so. logic_bench passes, including coarse errors of both signs.
   * - S3
     - The overdrive rule lets the oscillation's frequency shift with level by far more than
       the budget, because T1 and T2 set f0 as well as the losses.
     - serious
     - Amplitude is limited at node 1 by a clamp driven from node 2, which acts against T3
       and does not enter f0. It was first a limiter pair on T3 and is now a clamp that is
       made stronger while the logic counts at full Q (C5).
     - osc_count
     - osc_count 0.64%, 1.05% and 0.56% at tt, slow and fast (CI run of 2026-12-25, extracted core). The model's
       amplitude-dependent f0 is built (kappa, fitted from the full-Q transient with each clamp:
       -2.1% at 445 mV with the strong clamp and -14% at 1.06 V with the receive clamp at tt)
       (calibration bench, signoff sim of 2026-12-25, model fitted to the extracted core).

Review of the changes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 15 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - present result
   * - D1
     - With T3 built from a narrower-input cell than T1 and T2 (the first fix of R1), gm3/gm1
       moved with F code and supply, the threshold moved about 10 Q codes an F code, and at
       several corners the core did not oscillate at q_code 127.
     - serious
     - Every transconductor is the same unit cell. T3's compression comes from a class-A
       limiter pair on the F DAC instead.
     - q_tracking; startup
     - Fixed for T3 main. The vernier's and the limiter's tracking is still open, see S1.
   * - D2
     - The vernier's step shrank at high codes, and the benches' straight-line extrapolation
       of 1/Q put the threshold 10 codes low.
     - serious
     - The benches find the threshold as the lowest code whose .ac poles lie in the right
       half-plane (phase slope at the peak). The DAC's LSB was cut to 1.6 mV, which narrows
       the vernier's overdrive range.
     - trim in every command bench
     - Built so. At tt Q is 18.8 at threshold - 11 (oscillation, schematic, tt).
   * - D3
     - The counted frequency at fast missed 3% (4.28%).
     - serious
     - Follows D1 and R1.
     - osc_count at fast
     - 0.56% at fast (CI run of 2026-12-25, extracted core).
   * - D4
     - The fine trials lose the oscillation when the threshold moves with F code.
     - serious
     - Follows D1.
     - calibration bench
     - The calibration on the model keeps its fine trials oscillating at tt and slow; at fast
       and on seed 11 threshold + 3 lay below the threshold after the early stop of R5
       (calibration bench, signoff sim of 2026-12-25, model fitted to the extracted core).
   * - D5
     - The F step was 1.6% and f0 moved from 24.3 to 16.3 MHz between 3.0 and 3.6 V, because
       the vgp replica did not match the filter's cells.
     - serious
     - The replica is a scaled copy of the unit cell, and the LSB is 1.6 mV (0.6% of f0).
     - trim; crossings
     - The F step is 0.122 MHz (0.61%) near 20 MHz at tt: 19.63 to 20.36 MHz over F codes 67 to 73 at Q code 65 (the oscillation bench's trim_f_final .ac runs, schematic, tt, in the clean-clone CI run of 2026-12-24). The supply sensitivity is now the supply bench's row: 1.09, 1.11 and 1.36% at tt, slow and fast (CI run of 2026-12-25, extracted core); see L1.
   * - D6
     - Output noise at Q 20 is about 1.4 mV at fast, above the 0.9 mV budget.
     - minor
     - Re-budget the dynamic range for C = 0.75 pF.
     - dynamic_range
     - Output noise across f0 +/- f0/Q is 1.23, 1.02 and 1.44 mV rms at tt, slow and fast, so
       the noise at fast is still above the plan's 1.15 mV (V5); the dynamic range is 47.7,
       47.6 and 47.9 dB (CI run of 2026-12-25, extracted core).

Review of the first cut
-----------------------

The first cut was run at every corner and its figures were reviewed against the
specification. The rows below give the findings and where they stand now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 15 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - present result
   * - L1
     - f0 at F code 64 fell from 24.4 to 13.9 MHz between 3.0 and 3.6 V (tt), so calibration
       could not reach 20 MHz at ff, 85 C, 3.0 V with bcs passives.
     - serious
     - The cause was the triode tails. The vgp replica put the cells' trip point at vdd/2, so
       a higher vdd raised every node, the tails' Vds rose and their conductance
       (beta (Vgs - VT - Vds)) fell. The cells now run from a regulated rail, vddf, whose
       reference is a replica of one cell at the unit density, so the tails' Vds does not
       follow vdd. An ideal fixed rail gave 19.0, 19.25 and 19.5 MHz at 3.0, 3.3 and 3.6 V
       before the regulator was drawn.
     - supply (project row supply_f0_shift, at most 5%); crossings
     - 1.09, 1.11 and 1.36% at tt, slow and fast, 0.88 to 1.51% at four crossings (CI run of 2026-12-25, extracted core).
       At ss, 85 C with bcs passives the shift is 9.05%, open: the cells' replica reference
       needs 2.97 V there, which vdd 3.0 V cannot hold (design failures). A tails' share of
       0.6 V in place of 0.7 V gave 2.04% there but moved the Q threshold under 28 at tt and
       slow (supply runs alone), and was not kept.
   * - L2
     - The Q threshold followed the F code, so Q eleven codes below it was 16.3, 20.0 and
       30.5 at slow, tt and fast.
     - serious
     - The Q DAC divides the F overdrive above the cells' knee: its string runs from a
       buffered copy of vgn_f down to a buffered knee replica (V1).
     - q_tracking (q_threshold_low, q_threshold_high); Q at the backed-off code in every trim
     - Thresholds 34 to 40, 32 to 36 and 43 to 48 over F codes 8 to 119 at tt, slow and fast,
       35 to 43 at the crossings; Q at the backed-off code 19.8, 19.6 and 19.5 (CI run of 2026-12-25, extracted core).
       Over 20 mismatch seeds at slow the threshold spreads from 19 to 46 and Q from 16.8 to
       23.4 (make mismatch, 2026-12-25).
   * - L3
     - The dynamic range was about 39 dB, because the limiter pair on T3 switched at 50 mV of
       input.
     - serious
     - The limiter pair was replaced by an amplitude clamp that is off at rest (V2), and the
       clamp is made stronger only while the logic counts at full Q (C5).
     - dynamic_range, judged extracted
     - 47.7, 47.6 and 47.9 dB at tt, slow and fast (CI run of 2026-12-25, extracted core).
   * - L4
     - CI took 30 minutes before the new benches existed.
     - minor
     - Every bench prints its CPU time. The 20-seed mismatch run and the Q against level
       sweep are make targets outside CI.
     - README results table
     - CPU times are in the README. The clean-clone CI run of 2026-12-25 took 112 minutes on
       8 cores (about 36,000 CPU seconds), within the 120-minute bound but far above the
       plan's 30; the startup bench (4255 s) ends the run, and the CI time is listed in
       signoff/pending.
   * - L5
     - The locked reason for startup_tuning understated its time.
     - minor
     - The lock was corrected, and the project copies it exactly.
     - lock check
     - The copy is exact.
   * - L6
     - Only bpf_core and the channel top carried wire loads.
     - minor
     - Estimated wire loads in every schematic block: 5 fF on each DAC string tap, 20 fF on
       each DAC output, 10 fF on each bias line, 30 fF on vmid, 20 fF on vclamp and on each
       gain stage output. The core's own come from its extraction (80 to 88 fF a node, against
       the 15 fF that the schematic had assumed).
     - read at review
     - Built so.

Review of the plan's changes
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 15 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - present result
   * - V1
     - A Q string referred to the threshold foot leaves the vernier dead below the cells'
       knee.
     - serious
     - The string's bottom is a buffered knee replica: a quarter of the unit cell's n side
       with its input on vmid, fed 7.5 uA (40% of a quarter unit's mid-range current), where
       the cell's gm extrapolates to zero.
     - q_tracking at F codes 8 to 119 at every corner
     - The threshold moves by 5 to 6 codes from F code 8 to 119 at every corner and crossing,
       and stays within 32 to 48 (CI run of 2026-12-25, extracted core).
   * - V2
     - A wider limiter pair lets node 1 swing beyond 0.5 V at full Q.
     - serious
     - An amplitude clamp that carries no current at rest limits the full-Q amplitude, and
       its strong setting is used only while the logic counts at code 127 (C5).
     - oscillation (node1_peak_mv), osc_count, q_loop_stable, dynamic_range
     - Node 1 peaks at 380, 339 and 404 mV a side at tt, slow and fast, with thresholds of 39,
       35 and 46, and at 318 to 444 mV at the crossings (CI run of 2026-12-25, extracted core).
   * - V3
     - The plan named 1 pF a node.
     - minor
     - The plan names 0.75 pF.
     - power
     - 4.51 mW at tt (ook_weak, CI run of 2026-12-25, extracted core).
   * - V4
     - Whole-channel benches are long.
     - minor
     - As L4.
     - as L4
     - As L4.
   * - V5
     - The 0.9 mV noise budget was below the first cut's own .noise.
     - minor
     - Budget 1.15 mV at fast.
     - dynamic_range
     - 1.44 mV rms at fast, above the budget; the dynamic range still meets its row at 47.9
       dB because the 1% THD level rose with it (CI run of 2026-12-25, extracted core).

Review of the channel changes
-----------------------------

The four changes that L1 to L3 and L6 asked for (a regulated cell rail, a Q DAC above the
knee, an amplitude clamp in place of the limiter pair, and wire loads) were reviewed before
they were built by a reviewer with no part in them, who read only the requirements and the
change and worked failing cases by hand. The clamp's mode switch (C5) was reviewed the same
way, by a second such reviewer, after the runs in the failure note on the full-Q count.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 15 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - present result
   * - W1
     - A PMOS follower (flipped voltage follower) as the rail's pass device cannot regulate
       with more than 0.5 V of dropout.
     - serious
     - A real error amplifier (NMOS-input OTA) drives a 120u/0.5u PMOS pass device.
     - supply; loops
     - Built so. The rail's loop rang at 10 MHz with its compensation taken to vdd, see the
       design failures; with the 2 pF taken to the rail the phase margin is at least 65
       degrees (loops, schematic, tt, slow and fast).
   * - W2
     - A knee replica at the unit tail's Vds leaves the vernier dead through body effect.
     - serious
     - A replica vernier half-cell servoes the knee, buffered by its own follower.
     - q_tracking
     - Built so.
   * - W3
     - A 30 uA clamp sink is too small for the full-Q oscillation.
     - serious
     - 60 uA, from a 6 x 10 uA mirror.
     - oscillation
     - Built so, then found too weak for the count, see C5.
   * - W4
     - The clamp has gm at the receive level, so Q compresses with level.
     - minor
     - Record Q against level.
     - make q-level-sweep
     - Q rises to 26.7, 26.9 and 23.3 (tt, slow, fast) about 6 dB under the 1% THD level
       and falls to 11.4, 11.0 and 8.9 at the strong level; the way down retraces the way up
       within 0.2 of Q and the core rings down with its small-signal Q (make q-level-sweep,
       2026-12-25, extracted core).
   * - W5
     - The cells' gm/I must hold at the cold, high-mobility crossing.
     - minor
     - A unit current of about 75 uA.
     - crossings
     - osc_count 0.69% and Q threshold 37 to 41 at ss, -40 C, 3.6 V (CI run of 2026-12-25, extracted core).
   * - W6
     - The supply and Q rows need the crossings ss, -40 C, 3.6 V and ff, 85 C, 3.0 V.
     - serious
     - signoff/crossings.toml runs them.
     - crossings
     - Run in CI; every row is met at the five crossings except supply_f0_shift at ss, 85 C
       with bcs passives (9.05%, open) (CI run of 2026-12-25, extracted core).
   * - C5-1
     - The strong clamp adds rest damping at code 127 and could stop the full-Q oscillation.
     - serious
     - Measured: the oscillation bench finds the threshold with the strong clamp as well.
     - oscillation (strong_clamp_margin)
     - With the 540 uA sink the strong clamp moves the threshold from 39 to 49 (tt), 35 to 42
       (slow) and 46 to 57 (fast), which leaves 78, 85 and 70 codes below 127 (CI run of 2026-12-25, extracted core).
   * - C5-2
     - The count error is only known at tt.
     - serious
     - Run at every corner and crossing.
     - osc_count
     - 0.64%, 1.05% and 0.56% at tt, slow and fast, 0.50 to 1.00% at the crossings (CI run of 2026-12-25, extracted core).
       The first sink (300 uA) gave 3.22% at tt once the vernier was widened to one unit, and
       was raised to 540 uA.
   * - C5-3
     - The extra sink current loads vddf during the count.
     - serious
     - Measured.
     - oscillation (rail_drop_mv)
     - vddf moves by 3.0, 2.6 and 3.4 mV at tt, slow and fast between the count and receive,
       and by 5.0 mV at ss, 85 C with bcs passives (CI run of 2026-12-25, extracted core).
   * - C5-4
     - The fine count at threshold + 3 runs with the weak clamp.
     - minor
     - Kept so, because the strong clamp's rest damping is larger than 3 codes.
     - startup; calibration bench
     - startup_tuning met, 1 code (CI run of 2026-12-25, extracted core). The calibration
       bench runs the fine count at threshold + 3 with the receive clamp on the model, see R6
       (calibration bench, signoff sim of 2026-12-25, model fitted to the extracted core).
   * - C5-5
     - A switch stacked on the extra sink costs headroom at slow.
     - minor
     - The switch (36u/0.45u, about 20 mV at 540 uA) sits in the mirror's source.
     - oscillation at slow
     - osc_count 1.05% at slow (CI run of 2026-12-25, extracted core).
   * - C5-6
     - The switch's edges kick the shared mirror gate.
     - minor
     - The switch sits in the source, so the mirror's drain does not swing.
     - oscillation (the release at the Q step)
     - q_loop_stable met with the release 125 ns after the step.
   * - C5-7
     - The logic never steps from 127 straight to the backed-off code, and clamp_en lags the
       code by one cycle.
     - minor
     - The bench's step is a stress case and releases the clamp 125 ns after the code.
     - oscillation
     - Built so.
   * - C5-8
     - clamp_en must be low in the .ac and receive benches and after reset.
     - minor
     - The slice drives clamp_on low unless a bench asks for it, and the register resets
       low.
     - logic_reset; every slice bench
     - Built so. logic_reset finds no unknown output.
   * - C5-9
     - No oscillation at 127, or a threshold at 124 or above, must end in a flagged failure.
     - minor
     - The logic's existing failure paths cover both.
     - logic_bench (no_oscillation, threshold_at_126)
     - Both cases end in fail; logic_bench checks that the clamp is on only at full Q.

Review of the calibration detection
-----------------------------------

The calibration on the model stopped the fine Q descent 2 to 7 codes below the threshold (see the design
failures). Before any repair, one reviewer with no part in the design read the specification, the plan,
the logic, the detector, slicer and model sources and the failure note, and worked the candidate fixes
by hand. Nothing was simulated for this review, and nothing below is built yet. The reviewer recommends a
fixed calibration level of about 80 mV from an rppd divider of vdd in place of vth while lim_en is high,
together with a fine descent that steps on only while osc_det was high over all of the last 64 cycles,
and with F6, F7 and F8 done alongside.

.. list-table::
   :header-rows: 1
   :widths: 5 7 35 28 25

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - F1
     - serious
     - A fine-descent rule on osc_det alone, at vth 25 mV, still stops late: one code below the
       threshold osc_det is high about 64% of the time and the noise envelope changes only
       every 4.3 us, so all of the last 64 cycles high passes in about 28% of steps. About 10%
       of runs (27% at twice the noise power) would stop two or more codes late.
     - Use a window rule only together with a raised calibration level.
     - logic_bench case with osc_det chattering below the threshold; calibration at tt, slow,
       fast and on 20 seeds
   * - F2
     - serious
     - The coarse descent has the same weakness: at twice the noise power osc_det is high over
       8 cycles 5 to 6 codes below the threshold, q_code + 6 lands at or below it, and the
       recovery wait accepts noise as a steady oscillation.
     - The raised calibration level, at which the decaying oscillation drops out within about
       two codes.
     - calibration bench printing the coarse stop code; the chattering logic_bench case
   * - F3
     - serious
     - Calibration depends on the SoC's vth. At 10 to 15 mV the noise trips even at Q 20 and
       the descent walks 15 to 30 codes past the threshold; above about 100 mV the model's
       envelope never reaches the trip and the start times out with fail.
     - While lim_en is high, compare against an internal level instead of vth.
     - calibration bench on the model at vth 10 and 300 mV
   * - F4
     - serious
     - A calibration offset added to vth moves with vth and, as a current into the slicer, with
       the bias overdrive (about 30 mV at slow with wcs resistors and 90 mV at fast with bcs
       for a nominal 55 mV).
     - Replace vth while lim_en is high by a level from an rppd divider of vdd, switched with
       the channel's lim_on and lim_off.
     - DC trip sweep with lim_en high in the detector and slicer deck at every corner and
       crossing
   * - F5
     - serious
     - A raised level of about 80 mV with the present 16-quiet-cycle rule still misses a nearly
       lossless code below the threshold in about 9% of steps at twice the noise power.
     - Keep stepping only while osc_det was high over all of the last 64 cycles of each step.
     - chattering logic_bench case; calibration on 20 seeds at fast
   * - F6
     - serious
     - The slicer's offset under mismatch was never measured. The four 1u/1u PMOS inputs give
       about 9 to 10 mV sigma at the trip, 30 mV at 3 sigma against vth 25 mV, and any
       calibration level moves by the same amount. The model's slicer is ideal.
     - Input devices of 4u/4u (about 2.5 mV at the trip).
     - detector and slicer deck on 20 mismatch seeds with lim_en low and high; ook_weak at the
       lowest-trip seed
   * - F7
     - serious
     - The Q-against-level sweep shows Q rising by a fifth to a third about 6 dB under the 1%
       THD level, worth 2.4 to 3.8 codes. If the loop causes it, a running oscillation holds
       down to about 3 codes below the .ac threshold on transistors, which the model's tanh
       limit cannot show.
     - Show it first; if real, find the threshold from below with the oscillation quenched and
       add an expansion term to the model.
     - ring-down of the transistor slice from full Q with q_code stepped to 1 to 4 codes below
       the threshold, at tt and slow (make target)
   * - F8
     - minor
     - The model cannot test a calibration level as it stands: osc_det compares only with vth,
       and the gain stage's swing and the squarer's slope are fixed design values at every
       corner, so its envelope ceiling (about 117 mV) leaves little room above 80 mV.
     - A calibration-level parameter selected by lim_en; the detector chain fitted from the
       detector and slicer deck at the same corner.
     - calibration bench printing the level and the full-Q envelope; a test that the model
       declares the parameter
   * - F9
     - minor
     - With a raised level and a window rule the code just above the threshold can read as
       gone, one code high in Q.
     - None if the fitted receive limit stays above about 0.27 V.
     - cal_q_max and cal_q_mismatch
   * - F10
     - minor
     - A weak in-band carrier still drives the descent about 7 codes below the threshold at 80
       mV (18 at 25 mV).
     - Keep the operating condition and take the datasheet statement again.
     - make calibration-carrier
   * - F11
     - minor
     - At back-off the core is still oscillating, done rises 2 us later, and the ring-down
       lasts up to 2.75 us, so data can pulse for up to about 1 us with no input.
     - Set the back-off wait to 32 cycles, or keep the calibration level until done.
     - transistor slice run stepping q from threshold + 3 to the backed-off code; logic_bench
       check that data stays low after done
   * - F12
     - minor
     - Deciding on the limiter's edge count does not help: narrowband noise near the threshold
       gives zero crossings near f0, which is how the fast corner picked F code 39 for 42.
     - Rejected.
     - none
   * - F13
     - minor
     - A fixed change of the fine-count margin or of the back-off cannot remove a spread of 2
       to 7 codes.
     - Rejected.
     - none
