// calibration logic bench

`timescale 1ns/1ps

module logic_bench;

  localparam real CLOCK_NS     = 125.0;
  localparam int  CYCLE_LIMIT  = 20000;
  localparam int  HOLD_CYCLES  = 2000;
  // Longest stop measured on transistors, from q_code 0 to osc_det low (logic_waits bench,
  // slow corner, the mismatch seed with the lowest Q threshold: 1.293 us)
  localparam real RING_DOWN_NS = 1300.0;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic [6:0] f_load = '0;
  logic [6:0] q_load = '0;
  logic [4:0] backoff = 5'd10;
  logic       lim_clk, osc_det;
  logic       data, lim_en, done, fail, clamp_en, lim_en_n, clamp_en_n;
  logic [6:0] f_code, q_code, f_code_n, q_code_n;

  int failures = 0;
  int data_errors = 0;
  int clamp_errors = 0;
  int clamp_cycles = 0;
  int reset_errors = 0;
  logic clamp_expected = 1'b0;
  logic [6:0] clamp_code = 7'd0;
  int cycles = 0;
  int normal_shortest = CYCLE_LIMIT;
  int normal_longest = 0;

  eggwake_cal dut (
    .clk_ref, .rst_n, .start, .load, .f_load, .q_load, .backoff, .lim_clk, .osc_det,
    .data, .f_code, .q_code, .lim_en, .done, .fail, .clamp_en, .f_code_n, .q_code_n, .lim_en_n,
    .clamp_en_n
  );

  channel_model channel (.f_code, .q_code, .lim_en, .osc_det, .lim_clk);

  always #(CLOCK_NS / 2.0) clk_ref = ~clk_ref;

  always @(posedge clk_ref) cycles <= cycles + 1;

  // Watch data before done
  always @(posedge clk_ref or posedge data)
    if (data && !done) data_errors = data_errors + 1;

  // Watch the clamp: on one cycle after lim_en in the start and the frequency search, and
  // only at the count code, off otherwise
  always @(posedge clk_ref) begin
    #1;
    if (rst_n && clamp_en !== clamp_expected) clamp_errors = clamp_errors + 1;
    if (clamp_en === 1'b1 && clamp_code != 7'(dut.COUNT_Q)) clamp_errors = clamp_errors + 1;
    if (clamp_en === 1'b1) clamp_cycles = clamp_cycles + 1;
    clamp_expected = rst_n && lim_en === 1'b1 &&
                     (dut.state == dut.S_START || dut.state == dut.S_SETTLE ||
                      dut.state == dut.S_COUNT || dut.state == dut.S_READ);
    clamp_code = q_code;
  end

  // Watch reset: core at rest, limiter and clamp off, data low
  // Sample mid-cycle, away from the edges at which the cases change rst_n.
  always @(negedge clk_ref)
    if (!rst_n && (q_code !== 7'd0 || lim_en !== 1'b0 || clamp_en !== 1'b0 || data !== 1'b0))
      reset_errors = reset_errors + 1;

  // Fine target as a limiter frequency, from the logic's own count target
  function automatic real target_mhz();
    return 1000.0 * dut.FINE_TARGET / (2.0 * dut.FINE_WINDOW * CLOCK_NS);
  endfunction

  // Step to just after the next reference edge
  task automatic tick();
    @(posedge clk_ref);
    #1;
  endtask

  // Record one check
  task automatic check(input string name, input bit ok);
    if (!ok) begin
      failures = failures + 1;
      $display("    FAIL %s", name);
    end
  endtask

  // Reset the logic and the channel for a new case
  // f_target is the F code, fractional, at which the full-Q count meets the fine target.
  task automatic reset_case(input real f_target, input real threshold, input real shift,
                            input real ready_ns, input bit enabled, input bit stalled,
                            input logic [4:0] backoff_code);
    reset_errors = 0;
    rst_n   = 1'b0;
    start   = 1'b0;
    load    = 1'b0;
    backoff = backoff_code;
    channel.configure(channel.centre_for(f_target, target_mhz(), threshold, shift), threshold,
                      shift, ready_ns, enabled, stalled);
    repeat (4) @(posedge clk_ref);
    #(CLOCK_NS / 4.0) rst_n = 1'b1;
    cycles = 0;
    data_errors = 0;
    clamp_errors = 0;
    clamp_cycles = 0;
  endtask

  // Wait for the end of a calibration, counting cycles
  task automatic wait_end(output int elapsed);
    int begin_cycle;
    begin_cycle = cycles;
    while (!done && !fail && cycles - begin_cycle < CYCLE_LIMIT) @(posedge clk_ref);
    elapsed = cycles - begin_cycle;
    repeat (2) @(posedge clk_ref);
  endtask

  task automatic check_outputs(input string name);
    check({name, " complements"},
          f_code_n == ~f_code && q_code_n == ~q_code && lim_en_n == ~lim_en &&
          clamp_en_n == ~clamp_en);
    check({name, " data low until done"}, data_errors == 0);
    check({name, " clamp only in the frequency search"}, clamp_errors == 0);
    check({name, " clamp off at the end"}, clamp_en === 1'b0);
    check({name, " core at rest in reset"}, reset_errors == 0);
    if (done) check({name, " data follows osc_det"}, data == osc_det);
  endtask

  // Check the codes of a calibration that must pass
  task automatic check_pass(input string name, input real f_target, input int threshold,
                            input int elapsed);
    check_pass_near(name, f_target, threshold, elapsed, 0);
  endtask

  // Check a pass whose Q code may lie some codes off threshold - backoff
  task automatic check_pass_near(input string name, input real f_target, input int threshold,
                                 input int elapsed, input int offset);
    int f_expected, q_expected;
    f_expected = $rtoi(f_target + 0.5);
    q_expected = threshold - int'(backoff) + offset;
    $display("  %-24s done %0d fail %0d f_code %3d (nearest %3d) q_code %3d (expected %3d) cycles %0d",
             name, done, fail, f_code, f_expected, q_code, q_expected, elapsed);
    check({name, " done"}, done === 1'b1 && fail === 1'b0);
    check({name, " f_code"}, int'(f_code) - f_expected <= 1 && f_expected - int'(f_code) <= 1);
    check({name, " q_code"}, int'(q_code) - q_expected <= 1 && q_expected - int'(q_code) <= 1);
    check({name, " lim_en off"}, lim_en === 1'b0);
    check({name, " clamp on in the frequency search"}, clamp_cycles > 0);
    check_outputs(name);
    if (backoff >= 5'd2) check_quiet(name);
  endtask

  // Check that data stays low after done with no input
  task automatic check_quiet(input string name);
    int high;
    high = 0;
    repeat (200) begin
      @(posedge clk_ref);
      if (data) high = high + 1;
    end
    if (high > 0) $display("    data high on %0d of 200 cycles after done", high);
    check({name, " data low after done"}, high == 0);
  endtask

  // Check a calibration that must fail, with the core left at rest
  task automatic check_fail(input string name, input int elapsed);
    int awake;
    $display("  %-24s done %0d fail %0d f_code %3d q_code %3d cycles %0d",
             name, done, fail, f_code, q_code, elapsed);
    check({name, " fail"}, fail === 1'b1 && done === 1'b0);
    check({name, " lim_en off"}, lim_en === 1'b0);
    awake = 0;
    repeat (16) begin
      if (q_code !== 7'd0) awake = awake + 1;
      tick();
    end
    check({name, " q_code 0"}, awake == 0);
    check_outputs(name);
  endtask

  task automatic run_pass(input string name, input real f_target, input int threshold,
                          input real shift, input real ready_ns, input logic [4:0] backoff_code);
    int elapsed;
    reset_case(f_target, real'(threshold), shift, ready_ns, 1'b1, 1'b0, backoff_code);
    wait_end(elapsed);
    check_pass(name, f_target, threshold, elapsed);
  endtask

  task automatic run_fail(input string name, input real f_target, input int threshold,
                          input bit enabled, input bit stalled, input logic [4:0] backoff_code);
    int elapsed;
    reset_case(f_target, real'(threshold), 0.0, 0.0, enabled, stalled, backoff_code);
    wait_end(elapsed);
    check_fail(name, elapsed);
  endtask

  // Check that the kept code is the one whose full-Q frequency is nearer the target
  // Either code may be kept when the midpoint lies within one count of the target.
  task automatic check_tone(input string name, input real f_target, input int elapsed);
    int  low;
    real low_error, high_error, middle_error;
    bit  either, ok;
    low          = $rtoi(f_target);
    low_error    = channel.full_q_mhz(real'(low)) - target_mhz();
    high_error   = channel.full_q_mhz(real'(low + 1)) - target_mhz();
    middle_error = (low_error + high_error) / 2.0;
    either       = (middle_error < 0.0 ? -middle_error : middle_error)
                   <= target_mhz() / dut.FINE_TARGET;
    if ((high_error < 0.0 ? -high_error : high_error) < (low_error < 0.0 ? -low_error : low_error))
      ok = f_code == 7'(low + 1) || (either && f_code == 7'(low));
    else
      ok = f_code == 7'(low) || (either && f_code == 7'(low + 1));
    $display("  %-24s done %0d f_code %3d (errors %+6.3f / %+6.3f MHz at %0d / %0d%s) cycles %0d",
             name, done, f_code, low_error, high_error, low, low + 1, either ? ", either" : "",
             elapsed);
    check({name, " done"}, done === 1'b1 && fail === 1'b0);
    check({name, " nearer code"}, ok);
    check_outputs(name);
  endtask

  // Calibrate with osc_det held high for some time after each stop
  task automatic run_ring_down(input string name, input real ring_ns, input bit passes);
    int elapsed;
    reset_case(40.3, 64.0, 0.0, 0.0, 1'b1, 1'b0, 5'd10);
    channel.set_ring_down(ring_ns);
    wait_end(elapsed);
    $display("    osc_det fell %0.0f ns after the last stop, set %0.1f ns", channel.rung_ns,
             ring_ns);
    check({name, " ring-down length"}, channel.rung_ns >= ring_ns &&
                                       channel.rung_ns < ring_ns + 2.0 * channel.STEP_NS);
    if (passes) check_pass(name, 40.3, 64, elapsed);
    else check_fail(name, elapsed);
  endtask

  // Follow a load from its edge, or from reset release, to done, then hold load high
  // The core must rest at q_code 0 for the stop, take the loaded codes in one step and
  // raise done DONE_WAIT cycles later. After that nothing may move while load stays high.
  task automatic follow_load(input string name, input logic [6:0] f_loaded,
                             input logic [6:0] q_loaded, input bit from_reset, input int hold);
    int lead, stop_cycles, settle_cycles, moved, data_cycles, done_in_stop, stops_before;
    bit applied;
    stops_before = channel.stops;
    lead         = 0;
    moved        = 0;
    data_cycles  = 0;
    done_in_stop = 0;
    while (q_code !== 7'd0 && lead < 8) begin
      tick();
      lead = lead + 1;
    end

    // Stop
    stop_cycles = 0;
    while (q_code === 7'd0 && stop_cycles < CYCLE_LIMIT) begin
      if (done !== 1'b0) done_in_stop = done_in_stop + 1;
      if (data !== 1'b0) data_cycles = data_cycles + 1;
      tick();
      stop_cycles = stop_cycles + 1;
    end
    applied = f_code === f_loaded && q_code === q_loaded && lim_en === 1'b0;

    // Settle to done
    settle_cycles = 0;
    while (done !== 1'b1 && settle_cycles < CYCLE_LIMIT) begin
      if (f_code !== f_loaded || q_code !== q_loaded) moved = moved + 1;
      if (data !== 1'b0) data_cycles = data_cycles + 1;
      tick();
      settle_cycles = settle_cycles + 1;
    end

    // Hold
    repeat (hold) begin
      tick();
      if (f_code !== f_loaded || q_code !== q_loaded || done !== 1'b1 || fail !== 1'b0 ||
          lim_en !== 1'b0)
        moved = moved + 1;
      if (data !== 1'b0) data_cycles = data_cycles + 1;
    end

    $display("  %-24s stop %0d cycles after %0d, done %0d later, f_code %3d q_code %3d",
             name, stop_cycles, lead, settle_cycles, f_code, q_code);
    $display("    stops %0d, moved %0d, data high %0d over %0d held cycles",
             channel.stops - stops_before, moved, data_cycles, hold);
    if (from_reset) begin
      check({name, " stop from reset"}, stop_cycles >= dut.STOP_CYCLES &&
                                        stop_cycles <= dut.STOP_CYCLES + 8);
      check({name, " no stop needed"}, channel.stops == stops_before);
    end else begin
      check({name, " stop length"}, lead <= 4 && stop_cycles == dut.STOP_CYCLES);
      check({name, " one stop"}, channel.stops == stops_before + 1);
    end
    check({name, " done low in the stop"}, done_in_stop == 0);
    check({name, " codes applied"}, applied);
    check({name, " settling"}, settle_cycles == dut.DONE_WAIT);
    check({name, " nothing moves"}, moved == 0);
    check({name, " data low"}, data_cycles == 0);
    check_outputs(name);
  endtask

  real f_targets[5] = '{10.0, 40.3, 64.0, 90.6, 117.0};
  int  thresholds[3] = '{28, 64, 80};
  int  holds[4] = '{2, 4, 12, 20};
  real shift_targets[4] = '{62.0, 63.0, 64.0, 65.0};

  initial begin
    int elapsed;
    real f_target;
    real deadline_ns;
    string name;

    channel.set_count_code(real'(dut.COUNT_Q));

    // Run normal calibrations over the F and Q ranges
    $display("normal calibration (fine target %0d counts, %0.4f MHz)", dut.FINE_TARGET,
             target_mhz());
    foreach (f_targets[i])
      foreach (thresholds[j]) begin
        name = $sformatf("f%0.1f_q%0d", f_targets[i], thresholds[j]);
        reset_case(f_targets[i], real'(thresholds[j]), 0.0, 0.0, 1'b1, 1'b0, 5'd10);
        wait_end(elapsed);
        check_pass(name, f_targets[i], thresholds[j], elapsed);
        if (elapsed < normal_shortest) normal_shortest = elapsed;
        if (elapsed > normal_longest) normal_longest = elapsed;
      end
    $display("  normal calibration takes %0d to %0d cycles", normal_shortest, normal_longest);

    // Shift the full-Q frequency both ways
    // Every count is taken at full Q, so the code kept is the one at which the shifted
    // full-Q frequency meets the target.
    $display("large-signal frequency shift at full Q");
    foreach (shift_targets[i]) begin
      run_pass($sformatf("shift_up_3pct_f%0.1f", shift_targets[i]), shift_targets[i], 64,
               0.03, 0.0, 5'd10);
      run_pass($sformatf("shift_down_3pct_f%0.1f", shift_targets[i]), shift_targets[i], 64,
               -0.03, 0.0, 5'd10);
    end
    run_pass("shift_up_3pct_q28", 40.3, 28, 0.03, 0.0, 5'd10);
    run_pass("shift_down_3pct_q28", 90.6, 28, -0.03, 0.0, 5'd10);

    // Sweep the target across one F step, with the tone at a random phase to the window
    $display("tone between two F codes");
    for (int seed = 1; seed <= 4; seed++)
      for (int eighth = 0; eighth <= 8; eighth++) begin
        f_target = 47.0 + eighth / 8.0;
        name     = $sformatf("tone_f%0.3f_seed%0d", f_target, seed);
        reset_case(f_target, 80.0, 0.0, 0.0, 1'b1, 1'b0, 5'd10);
        channel.set_tone_phase(1000 * seed + eighth);
        wait_end(elapsed);
        check_tone(name, f_target, elapsed);
      end

    // Vary the back-off
    $display("back-off");
    run_pass("backoff_0", 64.0, 64, 0.0, 0.0, 5'd0);
    run_pass("backoff_20", 64.0, 64, 0.0, 0.0, 5'd20);
    run_pass("backoff_31", 40.3, 80, 0.0, 0.0, 5'd31);

    // Start oscillating late
    $display("late oscillation");
    run_pass("bias_ready_60us", 64.0, 64, 0.0, 60000.0, 5'd10);
    run_pass("bias_ready_100us", 90.6, 28, 0.0, 100000.0, 5'd10);

    // Noise that trips the slicer now and then in the two codes below the threshold
    $display("slicer trips on noise below the threshold");
    foreach (thresholds[j]) begin
      name = $sformatf("noise_trips_q%0d", thresholds[j]);
      reset_case(f_targets[j + 1], real'(thresholds[j]), 0.0, 0.0, 1'b1, 1'b0, 5'd10);
      channel.set_chatter(2.5, 1000.0, 11 + j);
      wait_end(elapsed);
      check_pass(name, f_targets[j + 1], thresholds[j], elapsed);
    end

    // A slow noise envelope one code below the threshold
    // A pass there records the threshold a code low, so the expected code is
    // threshold - backoff - 1, with one code either side.
    $display("slow noise trips one code below the threshold");
    for (int seed = 1; seed <= 10; seed++) begin
      name = $sformatf("slow_noise_seed%0d_q%0d", seed, thresholds[seed % 3]);
      reset_case(f_targets[seed % 3 + 1], real'(thresholds[seed % 3]), 0.0, 0.0, 1'b1, 1'b0,
                 5'd10);
      channel.set_chatter(1.0, 8000.0, 100 + seed);
      wait_end(elapsed);
      check_pass_near(name, f_targets[seed % 3 + 1], thresholds[seed % 3], elapsed, -1);
    end

    // A large oscillation that holds below the threshold
    $display("oscillation held below the threshold");
    foreach (thresholds[j])
      foreach (holds[k]) begin
        name = $sformatf("hold_%0d_q%0d", holds[k], thresholds[j]);
        reset_case(f_targets[j + 1], real'(thresholds[j]), 0.0, 0.0, 1'b1, 1'b0, 5'd10);
        channel.set_hold(real'(holds[k]), 0.06);
        wait_end(elapsed);
        check_pass(name, f_targets[j + 1], thresholds[j], elapsed);
      end

    // A core that keeps oscillating through the stop before the back-off
    $display("oscillation not stopped before the back-off");
    foreach (thresholds[j]) begin
      name = $sformatf("stop_ignored_q%0d", thresholds[j]);
      reset_case(f_targets[j + 1], real'(thresholds[j]), 0.0, 0.0, 1'b1, 1'b0, 5'd10);
      channel.set_stop_ignored(2);
      wait_end(elapsed);
      check_fail(name, elapsed);
    end

    // osc_det falling late in each stop, at the longest expected stop and around the deadline
    // osc_det must be low after its synchroniser over the stop's last STOP_LOOK cycles.
    deadline_ns = (dut.STOP_CYCLES - dut.STOP_LOOK - 2) * CLOCK_NS;
    $display("osc_det falling late in a stop (deadline %0.0f ns)", deadline_ns);
    run_ring_down("ring_down_longest", RING_DOWN_NS, 1'b1);
    run_ring_down("ring_down_before_deadline", deadline_ns - CLOCK_NS / 2.0, 1'b1);
    run_ring_down("ring_down_past_deadline", deadline_ns + CLOCK_NS / 2.0, 1'b0);

    // Fail cases
    $display("failures");
    run_fail("stalled_limiter", 64.0, 64, 1'b1, 1'b1, 5'd10);
    run_fail("no_oscillation", 64.0, 64, 1'b0, 1'b0, 5'd10);
    run_fail("backoff_above_threshold", 64.0, 28, 1'b1, 1'b0, 5'd31);
    run_fail("threshold_at_126", 64.0, 126, 1'b1, 1'b0, 5'd10);
    run_fail("threshold_above_count_code", 64.0, dut.COUNT_Q + 1, 1'b1, 1'b0, 5'd10);
    run_fail("f_search_at_0", 0.2, 64, 1'b1, 1'b0, 5'd10);
    run_fail("f_search_at_127", 126.9, 64, 1'b1, 1'b0, 5'd10);

    // Load codes at wake-up, then while idle after a calibration
    $display("load");
    reset_case(64.0, 64.0, 0.0, 0.0, 1'b1, 1'b0, 5'd10);
    rst_n  = 1'b0;
    load   = 1'b1;
    f_load = 7'd37;
    q_load = 7'd55;
    repeat (2) @(posedge clk_ref);
    #(CLOCK_NS / 4.0) rst_n = 1'b1;
    cycles = 0;
    wait_end(elapsed);
    $display("  %-24s done %0d fail %0d f_code %3d q_code %3d lim_en %0d cycles %0d",
             "load_at_reset", done, fail, f_code, q_code, lim_en, elapsed);
    check("load_at_reset codes", done === 1'b1 && fail === 1'b0 && f_code == 7'd37 &&
                                 q_code == 7'd55 && lim_en === 1'b0);
    check("load_at_reset length", elapsed >= dut.STOP_CYCLES + dut.DONE_WAIT &&
                                  elapsed <= dut.STOP_CYCLES + dut.DONE_WAIT + 8);
    check_outputs("load_at_reset");
    repeat (200) @(posedge clk_ref);
    check("load_at_reset held", done === 1'b1 && f_code == 7'd37 && q_code == 7'd55 &&
                                lim_en === 1'b0);

    load = 1'b0;
    repeat (4) @(posedge clk_ref);
    start = 1'b1;
    repeat (4) @(posedge clk_ref);
    start = 1'b0;
    wait_end(elapsed);
    check_pass("start_after_load", 64.0, 64, elapsed);

    f_load = 7'd90;
    q_load = 7'd20;
    load   = 1'b1;
    follow_load("load_while_idle", 7'd90, 7'd20, 1'b0, 200);
    load = 1'b0;

    // Hold load high after done, with a core that holds 8 codes below its threshold
    $display("load held high");
    reset_case(40.3, 64.0, 0.0, 0.0, 1'b1, 1'b0, 5'd10);
    channel.set_hold(8.0, 0.06);
    wait_end(elapsed);
    check_pass("hold_8_before_load", 40.3, 64, elapsed);
    f_load = 7'd52;
    q_load = 7'd58;
    load   = 1'b1;
    follow_load("load_held_after_done", 7'd52, 7'd58, 1'b0, HOLD_CYCLES);
    load = 1'b0;

    // Hold load high from reset, as the receive testbenches do
    reset_case(40.3, 64.0, 0.0, 0.0, 1'b1, 1'b0, 5'd10);
    channel.set_hold(8.0, 0.06);
    rst_n  = 1'b0;
    load   = 1'b1;
    f_load = 7'd44;
    q_load = 7'd57;
    repeat (4) @(posedge clk_ref);
    #(CLOCK_NS / 4.0) rst_n = 1'b1;
    follow_load("load_held_from_reset", 7'd44, 7'd57, 1'b1, HOLD_CYCLES);
    load = 1'b0;

    // Restart with start during calibration
    $display("restart");
    reset_case(40.3, 64.0, 0.0, 0.0, 1'b1, 1'b0, 5'd10);
    repeat (2000) @(posedge clk_ref);
    $display("  restart at cycle %0d with f_code %0d q_code %0d", cycles, f_code, q_code);
    start = 1'b1;
    repeat (6) @(posedge clk_ref);
    check("restart codes", f_code == 7'd64 && q_code == 7'(dut.COUNT_Q) && lim_en === 1'b1 &&
                           done === 1'b0 && fail === 1'b0);
    start = 1'b0;
    wait_end(elapsed);
    check_pass("restart_mid_q_descent", 40.3, 64, elapsed);

    reset_case(90.6, 28.0, 0.0, 0.0, 1'b1, 1'b0, 5'd10);
    repeat (100) @(posedge clk_ref);
    start = 1'b1;
    repeat (3) @(posedge clk_ref);
    start = 1'b0;
    repeat (300) @(posedge clk_ref);
    start = 1'b1;
    wait_end(elapsed);
    check_pass("restart_twice", 90.6, 28, elapsed);
    start = 1'b0;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
