// eggwake calibration logic

`timescale 1ns/1ps

module eggwake_cal (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       start,
  input  logic       load,
  input  logic [6:0] f_load,
  input  logic [6:0] q_load,
  input  logic [4:0] backoff,
  input  logic       lim_clk,
  input  logic       osc_det,
  output logic       data,
  output logic [6:0] f_code,
  output logic [6:0] q_code,
  output logic       lim_en,
  output logic       done,
  output logic       fail,
  output logic       clamp_en,
  // Complements, because the analog level shifters take both polarities.
  output logic [6:0] f_code_n,
  output logic [6:0] q_code_n,
  output logic       lim_en_n,
  output logic       clamp_en_n
);

  // Codes and sequence timing in reference cycles
  localparam int CODE_MAX        = 127;
  // Every frequency bit is counted at COUNT_Q under the strong clamp. At 127 the oscillation
  // runs near 0.45 V, far from sinusoidal, and its count spreads under mismatch; at 96 it runs
  // near 0.35 V and the spread falls to about 0.6 of that (design review of the count at a
  // lower Q code). COUNT_Q must stay at least 16 codes above the core's threshold with the
  // strong clamp on, at every corner, crossing, seed and F code (oscillation bench).
  localparam int COUNT_Q         = 96;
  localparam int F_START         = 64;
  localparam int BOOT_CYCLES     = 4;
  localparam int START_WAIT      = 128;
  localparam int START_TIMEOUT   = 1024;
  localparam int OSC_RUN         = 16;
  localparam int SETTLE_CYCLES   = 16;
  localparam int CLEAR_CYCLES    = 8;
  localparam int READ_WAIT       = 4;
  localparam int COARSE_WINDOW   = 16;
  localparam int COARSE_TARGET   = 80;
  localparam int COARSE_LAST     = 4;
  localparam int FINE_WINDOW     = 128;
  // Fine target: both limiter edges of 20 MHz over 128 cycles of 8 MHz give 640. The count is
  // taken at COUNT_Q under the strong clamp, and on the transistor slice it lies off the .ac
  // peak at the backed-off code by -0.376, -0.547 and +0.299% at tt, slow and fast (osc_count
  // with its sign, make count-error-trim, 2026-12-27), so the target takes their mean, -0.208%:
  // 640 x (1 - 0.00208) = 638.7.
  localparam int FINE_TARGET     = 639;
  localparam int FINE_BELOW      = 8;
  localparam int Q_COARSE_STEP   = 32;
  localparam int Q_COARSE_LOOK   = 8;
  localparam int Q_FINE_STEP     = 128;
  localparam int Q_FINE_LOOK     = 64;
  // Waits for the analog, each at least twice its time on the transistor slice with the
  // detector and slicer (logic_waits bench, every corner and crossing, 2026-12-26). After
  // q_code 0, osc_det must fall within STOP_CYCLES - STOP_LOOK - 2 (synchroniser) = 30 cycles,
  // 3.75 us, against at most 0.872 us measured (slow). After the back-off or a load, DONE_WAIT
  // (4 us) waits for a detector that never left 10% of the weak burst's swing of its rest.
  // START_WAIT (16 us) covers the bias, settled before vdd reaches 90% (bias_startup), and
  // the start-up from rest, 0.175 to 0.275 us (oscillation).
  localparam int STOP_CYCLES     = 40;
  localparam int STOP_LOOK       = 8;
  localparam int DONE_WAIT       = 32;
  // Timer and run counters hold the waits above up to 256 cycles
  localparam int COUNT_BITS      = 10;
  localparam int TIMER_BITS      = 11;
  localparam int RUN_BITS        = 9;

  // Sequence states
  localparam logic [3:0] S_BOOT      = 4'd0;
  localparam logic [3:0] S_IDLE      = 4'd1;
  localparam logic [3:0] S_START     = 4'd2;
  localparam logic [3:0] S_SETTLE    = 4'd3;
  localparam logic [3:0] S_COUNT     = 4'd4;
  localparam logic [3:0] S_READ      = 4'd5;
  localparam logic [3:0] S_Q_COARSE  = 4'd6;
  localparam logic [3:0] S_Q_QUENCH  = 4'd7;
  localparam logic [3:0] S_Q_FINE    = 4'd8;
  localparam logic [3:0] S_B_QUENCH  = 4'd9;
  localparam logic [3:0] S_L_QUENCH  = 4'd10;
  localparam logic [3:0] S_APPLY     = 4'd11;

  // Frequency search phases
  localparam logic [1:0] P_COARSE = 2'd0;
  localparam logic [1:0] P_FINE   = 2'd1;
  localparam logic [1:0] P_LOW    = 2'd2;
  localparam logic [1:0] P_HIGH   = 2'd3;

  // Release reset synchronously
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Synchronise the asynchronous inputs
  logic [1:0] osc_sync, start_sync, load_sync;
  logic       start_last, load_last;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      osc_sync   <= 2'b00;
      start_sync <= 2'b00;
      load_sync  <= 2'b00;
      start_last <= 1'b0;
      load_last  <= 1'b0;
    end else begin
      osc_sync   <= {osc_sync[0], osc_det};
      start_sync <= {start_sync[0], start};
      load_sync  <= {load_sync[0], load};
      start_last <= start_sync[1];
      load_last  <= load_sync[1];
    end

  logic osc_now, start_rise, load_now, load_rise;

  assign osc_now    = osc_sync[1];
  assign start_rise = start_sync[1] & ~start_last;
  assign load_now   = load_sync[1];
  assign load_rise  = load_sync[1] & ~load_last;

  // Count the cycles that osc_det has been high, and low, without a break
  // The Q search takes an oscillation as started only once osc_det has been high over the
  // last 64 cycles, so a noise envelope that trips the slicer now and then reads as none.
  logic [RUN_BITS-1:0] osc_run, quiet_run;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      osc_run   <= '0;
      quiet_run <= '0;
    end else if (osc_now) begin
      quiet_run <= '0;
      if (!(&osc_run)) osc_run <= osc_run + 1'b1;
    end else begin
      osc_run <= '0;
      if (!(&quiet_run)) quiet_run <= quiet_run + 1'b1;
    end

  logic osc_steady, osc_coarse_high, osc_fine_high, osc_quenched;

  assign osc_steady      = osc_run >= RUN_BITS'(OSC_RUN);
  assign osc_coarse_high = osc_run >= RUN_BITS'(Q_COARSE_LOOK);
  assign osc_fine_high   = osc_run >= RUN_BITS'(Q_FINE_LOOK);
  assign osc_quenched    = quiet_run >= RUN_BITS'(STOP_LOOK);

  // Count limiter edges
  // The reference domain holds count_clear high between windows, so a stalled
  // limiter reads zero. Each edge has its own window synchroniser.
  logic                  count_clear;
  logic                  window;
  logic [1:0]            rise_sync, fall_sync;
  logic [COUNT_BITS-1:0] rise_count, fall_count;

  always_ff @(posedge lim_clk or posedge count_clear)
    if (count_clear) begin
      rise_sync  <= 2'b00;
      rise_count <= '0;
    end else begin
      rise_sync <= {rise_sync[0], window};
      if (rise_sync[1] && !(&rise_count)) rise_count <= rise_count + 1'b1;
    end

  always_ff @(negedge lim_clk or posedge count_clear)
    if (count_clear) begin
      fall_sync  <= 2'b00;
      fall_count <= '0;
    end else begin
      fall_sync <= {fall_sync[0], window};
      if (fall_sync[1] && !(&fall_count)) fall_count <= fall_count + 1'b1;
    end

  // Compare the count with its target
  logic [1:0]            phase;
  logic [COUNT_BITS:0]   count_total, count_low, target;
  logic [COUNT_BITS:0]   distance_low, distance_high;
  logic                  count_keep, count_dead, high_closer;

  assign count_total   = {1'b0, rise_count} + {1'b0, fall_count};
  assign target        = (phase == P_COARSE) ? (COUNT_BITS+1)'(COARSE_TARGET)
                                             : (COUNT_BITS+1)'(FINE_TARGET);
  assign count_keep    = count_total <= target;
  assign count_dead    = count_total < (target >> 1);
  assign distance_low  = (count_low > target) ? count_low - target : target - count_low;
  assign distance_high = (count_total > target) ? count_total - target : target - count_total;
  assign high_closer   = distance_high < distance_low;

  // Code arithmetic with saturation
  logic [6:0] f_base, f_step, f_kept, f_next, f_fine_base, f_fine_first, f_result;
  logic [6:0] q_threshold;
  logic [7:0] f_next_sum, f_fine_sum;

  assign f_kept       = count_keep ? f_code : f_base;
  assign f_next_sum   = {1'b0, f_kept} + {2'b00, f_step[6:1]};
  assign f_next       = f_next_sum[7] ? 7'(CODE_MAX) : f_next_sum[6:0];
  assign f_fine_base  = (f_kept > 7'(FINE_BELOW)) ? f_kept - 7'(FINE_BELOW) : 7'd0;
  assign f_fine_sum   = {1'b0, f_fine_base} + 8'(FINE_BELOW);
  assign f_fine_first = f_fine_sum[7] ? 7'(CODE_MAX) : f_fine_sum[6:0];
  assign f_result     = high_closer ? f_code : f_base;

  // Run the calibration sequence
  // Every fail returns q_code to 0, where the core cannot oscillate.
  logic [3:0]            state;
  logic [TIMER_BITS-1:0] timer;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state       <= S_BOOT;
      timer       <= '0;
      phase       <= P_COARSE;
      f_code      <= 7'(F_START);
      q_code      <= '0;
      f_base      <= '0;
      f_step      <= '0;
      q_threshold <= '0;
      count_low   <= '0;
      lim_en      <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      timer <= timer + 1'b1;

      if (state != S_BOOT && state != S_IDLE && start_rise) begin
        // Restart on a start edge during calibration
        state  <= S_START;
        timer  <= '0;
        f_code <= 7'(F_START);
        q_code <= 7'(COUNT_Q);
        lim_en <= 1'b1;
      end else begin
        case (state)
          S_BOOT:
            if (timer == TIMER_BITS'(BOOT_CYCLES - 1)) begin
              timer <= '0;
              if (load_now) begin
                state <= S_L_QUENCH;
              end else begin
                state  <= S_START;
                q_code <= 7'(COUNT_Q);
                lim_en <= 1'b1;
              end
            end

          // Act on the edge of load only, so a load held high reloads once
          S_IDLE:
            if (load_rise) begin
              state  <= S_L_QUENCH;
              timer  <= '0;
              q_code <= '0;
              lim_en <= 1'b0;
              done   <= 1'b0;
              fail   <= 1'b0;
            end else if (start_rise) begin
              state  <= S_START;
              timer  <= '0;
              f_code <= 7'(F_START);
              q_code <= 7'(COUNT_Q);
              lim_en <= 1'b1;
              done   <= 1'b0;
              fail   <= 1'b0;
            end

          // Wait for the bias, then for a steady oscillation
          S_START:
            if (timer >= TIMER_BITS'(START_WAIT) && osc_steady) begin
              state  <= S_SETTLE;
              timer  <= '0;
              phase  <= P_COARSE;
              f_base <= '0;
              f_step <= 7'(F_START);
              f_code <= 7'(F_START);
            end else if (timer == TIMER_BITS'(START_TIMEOUT - 1)) begin
              state  <= S_IDLE;
              q_code <= '0;
              lim_en <= 1'b0;
              fail   <= 1'b1;
            end

          // Let the code settle, clearing the counters first
          S_SETTLE:
            if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
              state <= S_COUNT;
              timer <= '0;
            end

          S_COUNT:
            if (timer == ((phase == P_COARSE) ? TIMER_BITS'(COARSE_WINDOW - 1)
                                              : TIMER_BITS'(FINE_WINDOW - 1))) begin
              state <= S_READ;
              timer <= '0;
            end

          // Read the counters four cycles after the window has closed
          S_READ: begin
            if (timer == TIMER_BITS'(READ_WAIT)) begin
              timer <= '0;
              if (count_dead) begin
                state  <= S_IDLE;
                q_code <= '0;
                lim_en <= 1'b0;
                fail   <= 1'b1;
              end else begin
                case (phase)
                  // Search the bits, then restart the fine bits below the coarse result
                  P_COARSE, P_FINE: begin
                    state <= S_SETTLE;
                    if (phase == P_COARSE && f_step == 7'(COARSE_LAST)) begin
                      phase  <= P_FINE;
                      f_base <= f_fine_base;
                      f_step <= 7'(FINE_BELOW);
                      f_code <= f_fine_first;
                    end else if (phase == P_FINE && f_step == 7'd1) begin
                      phase  <= P_LOW;
                      f_base <= f_kept;
                      f_code <= f_kept;
                    end else begin
                      f_base <= f_kept;
                      f_step <= f_step >> 1;
                      f_code <= f_next;
                    end
                  end

                  P_LOW: begin
                    state     <= S_SETTLE;
                    phase     <= P_HIGH;
                    count_low <= count_total;
                    f_code    <= (f_base == 7'(CODE_MAX)) ? f_base : f_base + 1'b1;
                  end

                  // Keep the closer of the two codes and start the Q descent
                  P_HIGH: begin
                    f_code <= f_result;
                    if (f_result == 7'd0 || f_result == 7'(CODE_MAX)) begin
                      state  <= S_IDLE;
                      q_code <= '0;
                      lim_en <= 1'b0;
                      fail   <= 1'b1;
                    end else begin
                      state <= S_Q_COARSE;
                    end
                  end
                endcase
              end
            end
          end

          // Step Q down quickly while the oscillation lasts
          // A running oscillation holds several codes below the small-signal threshold, so
          // this descent only brings q_code below it.
          S_Q_COARSE:
            if (timer == TIMER_BITS'(Q_COARSE_STEP - 1)) begin
              timer <= '0;
              if (osc_coarse_high) begin
                if (q_code == 7'd0) begin
                  state  <= S_IDLE;
                  lim_en <= 1'b0;
                  fail   <= 1'b1;
                end else begin
                  q_code <= q_code - 1'b1;
                end
              end else begin
                state       <= S_Q_QUENCH;
                q_threshold <= q_code;
                q_code      <= '0;
              end
            end

          // Stop the core at the lowest Q, then return to the code where the descent stopped
          S_Q_QUENCH:
            if (timer == TIMER_BITS'(STOP_CYCLES - 1)) begin
              state  <= S_Q_FINE;
              timer  <= '0;
              q_code <= q_threshold;
            end

          // Step Q up slowly until the oscillation starts from rest
          // The threshold is the code below the first one that starts.
          S_Q_FINE:
            if (timer == TIMER_BITS'(Q_FINE_STEP - 1)) begin
              timer <= '0;
              if (osc_fine_high && q_code != 7'd0 && q_code != 7'(CODE_MAX)) begin
                state       <= S_B_QUENCH;
                q_threshold <= q_code - 1'b1;
                q_code      <= '0;
              end else if (osc_fine_high || q_code >= 7'(CODE_MAX - 1)) begin
                state  <= S_IDLE;
                q_code <= '0;
                lim_en <= 1'b0;
                fail   <= 1'b1;
              end else begin
                q_code <= q_code + 1'b1;
              end
            end

          // Stop the core before the back-off, and fail if it still oscillates
          S_B_QUENCH:
            if (timer == TIMER_BITS'(STOP_CYCLES - 1)) begin
              timer  <= '0;
              lim_en <= 1'b0;
              if (osc_quenched && q_threshold >= {2'b00, backoff}) begin
                state  <= S_APPLY;
                q_code <= q_threshold - {2'b00, backoff};
              end else begin
                state <= S_IDLE;
                fail  <= 1'b1;
              end
            end

          // Stop the core before the loaded codes
          S_L_QUENCH:
            if (timer == TIMER_BITS'(STOP_CYCLES - 1)) begin
              state  <= S_APPLY;
              timer  <= '0;
              f_code <= f_load;
              q_code <= q_load;
            end

          // Let the codes settle before done
          S_APPLY:
            if (timer == TIMER_BITS'(DONE_WAIT - 1)) begin
              state <= S_IDLE;
              done  <= 1'b1;
            end

          default: state <= S_IDLE;
        endcase
      end
    end

  // Drive the counter window and clear
  // Each is assigned once a cycle, because a second nonblocking assignment in
  // the same cycle makes a zero-width pulse on the asynchronous clear in
  // simulation. Both follow the state one cycle late.
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      window      <= 1'b0;
      count_clear <= 1'b1;
    end else begin
      window      <= state == S_COUNT;
      count_clear <= !((state == S_SETTLE && timer >= TIMER_BITS'(CLEAR_CYCLES)) ||
                       state == S_COUNT || state == S_READ);
    end

  // Strengthen the core's clamp while the frequency is searched
  // It follows the state one cycle late, so the Q descent and search see the receive-mode
  // clamp, and the threshold found is the one that receive uses.
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) clamp_en <= 1'b0;
    else          clamp_en <= lim_en && (state == S_START || state == S_SETTLE ||
                                         state == S_COUNT || state == S_READ);

  assign data       = osc_det & done;
  assign f_code_n   = ~f_code;
  assign q_code_n   = ~q_code;
  assign lim_en_n   = ~lim_en;
  assign clamp_en_n = ~clamp_en;

endmodule
