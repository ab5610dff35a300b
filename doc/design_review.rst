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
     - ook_strong has 0 bit errors at tt and slow, with 1-to-0 transitions. At fast the last 0 reads 1 with Q 30.5 at the backed-off code, listed as pending. q_loop_stable is 82, 101 and 54 dB. The Q against level sweep is pending.
   * - R2
     - DACs referred to vdd make the Q step and f0 spread far too wide over the crossings.
     - serious
     - Both strings fed from bias_gen's constant-gm current and stand on a threshold replica.
     - cal_q rows; crossings
     - Built so. cal_q rows and crossings are pending (calibration bench not built).
   * - R3
     - A live input during calibration holds osc_det high below threshold and pulls the
       full-Q oscillation.
     - serious
     - The mixer is quiet during calibration, stated as an operating condition in the README.
       data is low until done.
     - model run with a weak carrier
     - Condition stated. data gating checked in logic_bench. The model run is pending.
   * - R4
     - The first count opened before the bias and the oscillation were ready.
     - serious
     - Start waits 128 cycles, then for osc_det high over 16 cycles, with a 1024-cycle
       time-out. A count below half its target raises fail.
     - startup; logic_bench (late oscillation, stalled limiter)
     - startup_tuning met, 2 codes (startup, schematic, tt); logic_bench passes the late
       oscillation and stalled limiter cases
   * - R5
     - The Q descent stopped 1 to 4 codes late and no back-off kept Q within 15 to 28.
     - serious
     - Two-speed descent, back-off 10, benches back off by backoff + 1.
     - logic_bench with a decaying channel; cal_q rows
     - logic_bench passes. cal_q rows pending.
   * - R6
     - The full-Q oscillation runs 1 to 10% from the small-signal f0, which the fine count
       could not allow for.
     - serious
     - Only the coarse bits are counted at full Q. The fine bits are counted at threshold + 3.
     - osc_count; calibration rows
     - osc_count 0.54% (tt), 1.26% (slow), 0.73% (fast), oscillation, schematic. The fine count at threshold + 3 is the logic's, checked in logic_bench. The calibration bench is pending.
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
     - Still open. T3 main is the unit cell, but the vernier and the limiter pair follow the F code less well, and the threshold moves about 1.2 Q codes an F code (q_tracking, schematic, tt: 0, 18, 67, 104, above 127 at F codes 8, 36, 64, 92, 119). q_threshold_low and q_threshold_high are listed as pending.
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
     - Amplitude is limited in T3 alone (the limiter pair), which does not enter f0.
     - osc_count
     - osc_count met at the three corners (0.54%, 1.26%, 0.73%). The model's amplitude-dependent f0 is pending with the model.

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
     - 0.73% at fast (oscillation, schematic, fast).
   * - D4
     - The fine trials lose the oscillation when the threshold moves with F code.
     - serious
     - Follows D1.
     - calibration bench
     - Pending with the calibration bench.
   * - D5
     - The F step was 1.6% and f0 moved from 24.3 to 16.3 MHz between 3.0 and 3.6 V, because
       the vgp replica did not match the filter's cells.
     - serious
     - The replica is a scaled copy of the unit cell, and the LSB is 1.6 mV (0.6% of f0).
     - trim; crossings
     - The F step is 0.122 MHz (0.61%) near 20 MHz at tt: 19.63 to 20.36 MHz over F codes 67 to 73 at Q code 65 (the oscillation bench's trim_f_final .ac runs, schematic, tt, in the clean-clone CI run of 2026-12-24). The supply sensitivity has not been run again, it is part of the pending crossings.
   * - D6
     - Output noise at Q 20 is about 1.4 mV at fast, above the 0.9 mV budget.
     - minor
     - Re-budget the dynamic range for C = 0.75 pF.
     - dynamic_range
     - Pending with the dynamic_range bench.
