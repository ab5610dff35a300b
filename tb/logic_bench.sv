// calibration logic bench

`timescale 1ns/1ps

module logic_bench;

  localparam real CLOCK_NS     = 125.0;
  localparam int  CYCLE_LIMIT  = 20000;
  localparam int  NO_EXPECT    = -1;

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
  logic clamp_expected = 1'b0;
  int cycles = 0;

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

  // Watch the clamp: on one cycle after lim_en with q_code at 127, off otherwise
  always @(posedge clk_ref) begin
    #1;
    if (rst_n && clamp_en !== clamp_expected) clamp_errors = clamp_errors + 1;
    if (clamp_en === 1'b1) clamp_cycles = clamp_cycles + 1;
    clamp_expected = rst_n && lim_en === 1'b1 && q_code == 7'd127;
  end

  // Record one check
  task automatic check(input string name, input bit ok);
    if (!ok) begin
      failures = failures + 1;
      $display("    FAIL %s", name);
    end
  endtask

  // Reset the logic and the channel for a new case
  task automatic reset_case(input real f_centre, input real threshold, input real shift,
                            input real ready_ns, input bit enabled, input bit stalled,
                            input logic [4:0] backoff_code);
    rst_n   = 1'b0;
    start   = 1'b0;
    load    = 1'b0;
    backoff = backoff_code;
    channel.configure(f_centre, threshold, shift, ready_ns, enabled, stalled);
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
    check({name, " clamp only at full Q"}, clamp_errors == 0);
    check({name, " clamp off at the end"}, clamp_en === 1'b0);
    if (done) check({name, " data follows osc_det"}, data == osc_det);
  endtask

  // Check the codes of a calibration that must pass
  task automatic check_pass(input string name, input real f_centre, input int threshold,
                            input int elapsed);
    check_pass_near(name, f_centre, threshold, elapsed, 0);
  endtask

  // Check a pass whose Q code may lie some codes off threshold - backoff
  task automatic check_pass_near(input string name, input real f_centre, input int threshold,
                                 input int elapsed, input int offset);
    int f_expected, q_expected;
    f_expected = $rtoi(f_centre + 0.5);
    q_expected = threshold - int'(backoff) + offset;
    $display("  %-24s done %0d fail %0d f_code %3d (nearest %3d) q_code %3d (expected %3d) cycles %0d",
             name, done, fail, f_code, f_expected, q_code, q_expected, elapsed);
    check({name, " done"}, done === 1'b1 && fail === 1'b0);
    check({name, " f_code"}, int'(f_code) - f_expected <= 1 && f_expected - int'(f_code) <= 1);
    check({name, " q_code"}, int'(q_code) - q_expected <= 1 && q_expected - int'(q_code) <= 1);
    check({name, " lim_en off"}, lim_en === 1'b0);
    check({name, " clamp on at full Q"}, clamp_cycles > 0);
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

  // Check a calibration that must fail
  task automatic check_fail(input string name, input int elapsed, input int q_expected);
    $display("  %-24s done %0d fail %0d f_code %3d q_code %3d cycles %0d",
             name, done, fail, f_code, q_code, elapsed);
    check({name, " fail"}, fail === 1'b1 && done === 1'b0);
    check({name, " lim_en off"}, lim_en === 1'b0);
    if (q_expected != NO_EXPECT) check({name, " q_code saturated"}, int'(q_code) == q_expected);
    check_outputs(name);
  endtask

  task automatic run_pass(input string name, input real f_centre, input int threshold,
                          input real shift, input real ready_ns, input logic [4:0] backoff_code);
    int elapsed;
    reset_case(f_centre, real'(threshold), shift, ready_ns, 1'b1, 1'b0, backoff_code);
    wait_end(elapsed);
    check_pass(name, f_centre, threshold, elapsed);
  endtask

  task automatic run_fail(input string name, input real f_centre, input int threshold,
                          input bit enabled, input bit stalled, input logic [4:0] backoff_code,
                          input int q_expected);
    int elapsed;
    reset_case(f_centre, real'(threshold), 0.0, 0.0, enabled, stalled, backoff_code);
    wait_end(elapsed);
    check_fail(name, elapsed, q_expected);
  endtask

  real f_centres[5] = '{10.0, 40.3, 64.0, 90.6, 117.0};
  int  thresholds[3] = '{28, 64, 100};
  int  holds[4] = '{2, 4, 12, 20};
  real shift_centres[4] = '{62.0, 63.0, 64.0, 65.0};

  initial begin
    int elapsed;
    string name;

    // Run normal calibrations over the F and Q ranges
    $display("normal calibration");
    foreach (f_centres[i])
      foreach (thresholds[j]) begin
        name = $sformatf("f%0.1f_q%0d", f_centres[i], thresholds[j]);
        run_pass(name, f_centres[i], thresholds[j], 0.0, 0.0, 5'd10);
      end

    // Shift the full-Q frequency both ways
    $display("large-signal frequency shift at full Q");
    foreach (shift_centres[i]) begin
      run_pass($sformatf("shift_up_3pct_f%0.1f", shift_centres[i]), shift_centres[i], 64,
               0.03, 0.0, 5'd10);
      run_pass($sformatf("shift_down_3pct_f%0.1f", shift_centres[i]), shift_centres[i], 64,
               -0.03, 0.0, 5'd10);
    end
    run_pass("shift_up_3pct_q28", 40.3, 28, 0.03, 0.0, 5'd10);
    run_pass("shift_down_3pct_q28", 90.6, 28, -0.03, 0.0, 5'd10);

    // Vary the back-off
    $display("back-off");
    run_pass("backoff_0", 64.0, 64, 0.0, 0.0, 5'd0);
    run_pass("backoff_20", 64.0, 64, 0.0, 0.0, 5'd20);
    run_pass("backoff_31", 40.3, 100, 0.0, 0.0, 5'd31);

    // Start oscillating late
    $display("late oscillation");
    run_pass("bias_ready_60us", 64.0, 64, 0.0, 60000.0, 5'd10);
    run_pass("bias_ready_100us", 90.6, 28, 0.0, 100000.0, 5'd10);

    // Noise that trips the slicer now and then in the two codes below the threshold
    $display("slicer trips on noise below the threshold");
    foreach (thresholds[j]) begin
      name = $sformatf("noise_trips_q%0d", thresholds[j]);
      reset_case(f_centres[j + 1], real'(thresholds[j]), 0.0, 0.0, 1'b1, 1'b0, 5'd10);
      channel.set_chatter(2.5, 1000.0, 11 + j);
      wait_end(elapsed);
      check_pass(name, f_centres[j + 1], thresholds[j], elapsed);
    end

    // A slow noise envelope one code below the threshold
    // A pass there records the threshold a code low, so the expected code is
    // threshold - backoff - 1, with one code either side.
    $display("slow noise trips one code below the threshold");
    for (int seed = 1; seed <= 10; seed++) begin
      name = $sformatf("slow_noise_seed%0d_q%0d", seed, thresholds[seed % 3]);
      reset_case(f_centres[seed % 3 + 1], real'(thresholds[seed % 3]), 0.0, 0.0, 1'b1, 1'b0,
                 5'd10);
      channel.set_chatter(1.0, 8000.0, 100 + seed);
      wait_end(elapsed);
      check_pass_near(name, f_centres[seed % 3 + 1], thresholds[seed % 3], elapsed, -1);
    end

    // A large oscillation that holds below the threshold
    $display("oscillation held below the threshold");
    foreach (thresholds[j])
      foreach (holds[k]) begin
        name = $sformatf("hold_%0d_q%0d", holds[k], thresholds[j]);
        reset_case(f_centres[j + 1], real'(thresholds[j]), 0.0, 0.0, 1'b1, 1'b0, 5'd10);
        channel.set_hold(real'(holds[k]), 0.06);
        wait_end(elapsed);
        check_pass(name, f_centres[j + 1], thresholds[j], elapsed);
      end

    // A core that keeps oscillating through the stop before the back-off
    $display("oscillation not stopped before the back-off");
    foreach (thresholds[j]) begin
      name = $sformatf("stop_ignored_q%0d", thresholds[j]);
      reset_case(f_centres[j + 1], real'(thresholds[j]), 0.0, 0.0, 1'b1, 1'b0, 5'd10);
      channel.set_stop_ignored(2);
      wait_end(elapsed);
      check_fail(name, elapsed, NO_EXPECT);
    end

    // Fail cases
    $display("failures");
    run_fail("stalled_limiter", 64.0, 64, 1'b1, 1'b1, 5'd10, NO_EXPECT);
    run_fail("no_oscillation", 64.0, 64, 1'b0, 1'b0, 5'd10, NO_EXPECT);
    run_fail("backoff_above_threshold", 64.0, 28, 1'b1, 1'b0, 5'd31, 0);
    run_fail("threshold_at_126", 64.0, 126, 1'b1, 1'b0, 5'd10, 127);
    run_fail("f_search_at_0", 0.2, 64, 1'b1, 1'b0, 5'd10, NO_EXPECT);
    run_fail("f_search_at_127", 126.9, 64, 1'b1, 1'b0, 5'd10, NO_EXPECT);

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
    check("load_at_reset quick", elapsed < 16);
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
    repeat (8) @(posedge clk_ref);
    $display("  %-24s done %0d fail %0d f_code %3d q_code %3d", "load_while_idle", done, fail,
             f_code, q_code);
    check("load_while_idle codes", done === 1'b1 && fail === 1'b0 && f_code == 7'd90 &&
                                   q_code == 7'd20 && lim_en === 1'b0);
    load = 1'b0;

    // Restart with start during calibration
    $display("restart");
    reset_case(40.3, 64.0, 0.0, 0.0, 1'b1, 1'b0, 5'd10);
    repeat (2000) @(posedge clk_ref);
    $display("  restart at cycle %0d with f_code %0d q_code %0d", cycles, f_code, q_code);
    start = 1'b1;
    repeat (6) @(posedge clk_ref);
    check("restart codes", f_code == 7'd64 && q_code == 7'd127 && lim_en === 1'b1 &&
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
