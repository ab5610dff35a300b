// behavioural IF channel for the logic bench

`timescale 1ns/1ps

module channel_model (
  input  logic [6:0] f_code,
  input  logic [6:0] q_code,
  input  logic       lim_en,
  output logic       osc_det,
  output logic       lim_clk
);

  // Envelope model
  // The envelope follows dA/dt = A (excess - A^2 LIMIT_CODES) / GROWTH_NS, with
  // the excess in Q codes above the threshold. One code below the threshold the
  // decay time constant is then 3.8 us, and A is 1 about 60 codes above it.
  localparam real STEP_NS       = 10.0;
  localparam real GROWTH_NS     = 1900.0;
  localparam real LIMIT_CODES   = 60.0;
  localparam real NOISE_FLOOR   = 1.0e-3;
  localparam real DETECT_ON     = 0.05;
  localparam real DETECT_OFF    = 0.04;
  localparam real LIMITER_MIN   = 0.01;
  localparam real F_NOMINAL_MHZ = 20.0;
  localparam real F_STEP        = 0.007;
  // Below the threshold the noise envelope can still trip the slicer: within chatter_codes
  // of it, osc_det is forced high on CHATTER_PCT percent of chatter_ns slots, drawn from a
  // fixed seed. The slot follows the noise envelope's correlation time.
  localparam int  CHATTER_PCT   = 50;

  // Case settings
  real count_code = 127.0;
  real f_centre_code;
  real q_threshold;
  real large_signal_shift;
  real bias_ready_ns;
  bit  oscillation_enabled;
  bit  limiter_stalled;
  real chatter_codes;
  real chatter_ns = 1000.0;
  bit  chatter_high;
  bit  detected;
  integer chatter_seed;
  real hold_codes;
  real hold_amplitude;
  int  stop_ignored_from;
  int  stops;
  real stop_ns;
  real ring_down_ns;
  real rung_ns;
  bit  ringing;
  real tone_delay_ns;
  logic [6:0] last_q_code = 7'd0;

  real amplitude;
  real restart_ns;
  real excess;

  // Set up one case
  task automatic configure(input real f_centre, input real threshold, input real shift,
                           input real ready_ns, input bit enabled, input bit stalled);
    f_centre_code       = f_centre;
    q_threshold         = threshold;
    large_signal_shift  = shift;
    bias_ready_ns       = ready_ns;
    oscillation_enabled = enabled;
    limiter_stalled     = stalled;
    amplitude           = NOISE_FLOOR;
    restart_ns          = $realtime;
    chatter_codes       = 0.0;
    chatter_ns          = 1000.0;
    chatter_high        = 1'b0;
    hold_codes          = 0.0;
    hold_amplitude      = 1.0e9;
    stop_ignored_from   = 0;
    stops               = 0;
    ring_down_ns        = 0.0;
    rung_ns             = 0.0;
    ringing             = 1'b0;
    detected            = 1'b0;
    osc_det             = 1'b0;
  endtask

  // Let the noise trip the slicer within some codes below the threshold
  task automatic set_chatter(input real codes, input real slot_ns, input integer seed);
    chatter_codes = codes;
    chatter_ns    = slot_ns;
    chatter_seed  = seed;
  endtask

  // Keep an oscillation above some amplitude growing down to some codes below the threshold
  task automatic set_hold(input real codes, input real above);
    hold_codes     = codes;
    hold_amplitude = above;
  endtask

  // Keep the envelope where it is while q_code rests at 0, from some stop at code 0 on
  task automatic set_stop_ignored(input int from_stop);
    stop_ignored_from = from_stop;
  endtask

  // Hold osc_det high for some time after each stop at code 0, then drop it
  task automatic set_ring_down(input real hold_ns);
    ring_down_ns = hold_ns;
  endtask

  // Delay the limiter's tone by a random part of its period
  task automatic set_tone_phase(input integer seed);
    integer draw;
    draw          = seed;
    tone_delay_ns = ($unsigned($random(draw)) % 1000) / F_NOMINAL_MHZ;
  endtask

  // Take the logic's count code
  task automatic set_count_code(input real code);
    count_code = code;
  endtask

  // Settled envelope squared at the count code, where the excess equals LIMIT_CODES A^2
  function automatic real full_q_square(input real threshold);
    return (count_code - threshold + 0.5) / LIMIT_CODES;
  endfunction

  // Small-signal centre that puts the counted frequency at code on target_mhz
  function automatic real centre_for(input real code, input real target_mhz,
                                     input real threshold, input real shift);
    return code - (target_mhz / (F_NOMINAL_MHZ * (1.0 + shift * full_q_square(threshold)))
                   - 1.0) / F_STEP;
  endfunction

  // Limiter frequency at the count code and some F code, with the present settings
  function automatic real full_q_mhz(input real code);
    return F_NOMINAL_MHZ * (1.0 + F_STEP * (code - f_centre_code))
                         * (1.0 + large_signal_shift * full_q_square(q_threshold));
  endfunction

  // Q codes above the small-signal threshold, half a code on
  function automatic real small_signal_excess();
    return real'(q_code) - q_threshold + 0.5;
  endfunction

  function automatic bit in_chatter_band();
    return chatter_codes > 0.0 && small_signal_excess() < 0.0
           && small_signal_excess() > -chatter_codes;
  endfunction

  function automatic real frequency_mhz();
    return F_NOMINAL_MHZ * (1.0 + F_STEP * (real'(f_code) - f_centre_code))
                         * (1.0 + large_signal_shift * amplitude * amplitude);
  endfunction

  initial begin
    tone_delay_ns = 0.0;
    configure(64.0, 64.0, 0.0, 0.0, 1'b1, 1'b0);
    lim_clk = 1'b0;
  end

  // Integrate the envelope
  always #(STEP_NS) begin
    if (q_code == 7'd0 && last_q_code != 7'd0) begin
      stops   = stops + 1;
      stop_ns = $realtime;
      ringing = ring_down_ns > 0.0 && detected;
    end
    last_q_code = q_code;
    if (ringing && q_code != 7'd0) begin
      ringing = 1'b0;
    end else if (ringing && $realtime - stop_ns >= ring_down_ns) begin
      ringing   = 1'b0;
      rung_ns   = $realtime - stop_ns;
      amplitude = NOISE_FLOOR;
    end
    if (!oscillation_enabled || $realtime - restart_ns < bias_ready_ns) begin
      amplitude = NOISE_FLOOR;
    end else if (!ringing &&
                 (stop_ignored_from == 0 || stops < stop_ignored_from || q_code != 7'd0)) begin
      excess    = small_signal_excess();
      if (amplitude > hold_amplitude) excess = excess + hold_codes;
      amplitude = amplitude + STEP_NS / GROWTH_NS * amplitude
                              * (excess - LIMIT_CODES * amplitude * amplitude);
      if (amplitude < NOISE_FLOOR) amplitude = NOISE_FLOOR;
    end

    // Slice with hysteresis
    if (amplitude > DETECT_ON)       detected = 1'b1;
    else if (amplitude < DETECT_OFF) detected = 1'b0;
    // Drop a noise trip as soon as the code leaves the band, as a stop at code 0 does
    osc_det = detected | (chatter_high & in_chatter_band());
  end

  // Draw the noise's slicer trips
  always #(chatter_ns) begin
    if (in_chatter_band())
      chatter_high = ($unsigned($random(chatter_seed)) % 100) < CHATTER_PCT;
    else
      chatter_high = 1'b0;
  end

  // Toggle the limiter at the oscillation frequency
  always begin
    #(500.0 / frequency_mhz() + tone_delay_ns);
    tone_delay_ns = 0.0;
    if (lim_en && !limiter_stalled && amplitude > LIMITER_MIN) lim_clk = ~lim_clk;
  end

endmodule
