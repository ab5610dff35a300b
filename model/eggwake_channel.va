// eggwake channel model

`include "constants.vams"
`include "disciplines.vams"

module eggwake_channel(inp, inn, vth, f0, f1, f2, f3, f4, f5, f6, q0, q1, q2, q3, q4, q5, q6,
                       lim_en, clamp_en, lim_clk, osc_det, outp, outn, vddd, vss);
  inout inp, inn, vth, f0, f1, f2, f3, f4, f5, f6, q0, q1, q2, q3, q4, q5, q6;
  inout lim_en, clamp_en, lim_clk, osc_det, outp, outn, vddd, vss;
  electrical inp, inn, vth, f0, f1, f2, f3, f4, f5, f6, q0, q1, q2, q3, q4, q5, q6;
  electrical lim_en, clamp_en, lim_clk, osc_det, outp, outn, vddd, vss;
  electrical bandpass, quadrature, envelope;

  // centre frequency, ln(f0 / 1 Hz), against x = (F - 64) / 64 and y = (Q - 64) / 64
  parameter real lf00 = 16.81;
  parameter real lf10 = 0.0;
  parameter real lf20 = 0.0;
  parameter real lf30 = 0.0;
  parameter real lf40 = 0.0;
  parameter real lf01 = 0.0;
  parameter real lf11 = 0.0;
  parameter real lf02 = 0.0;

  // small-signal damping 1/Q, negative above the Q threshold
  parameter real d00 = 0.05;
  parameter real d10 = 0.0;
  parameter real d20 = 0.0;
  parameter real d30 = 0.0;
  parameter real d01 = -0.1;
  parameter real d11 = 0.0;
  parameter real d21 = 0.0;
  parameter real d02 = 0.0;
  parameter real d12 = 0.0;
  parameter real d03 = 0.0;
  parameter real d13 = 0.0;
  parameter real d04 = 0.0;

  // peak gain times damping, ln(g), against x
  parameter real lg0 = 0.0;
  parameter real lg1 = 0.0;
  parameter real lg2 = 0.0;

  // large signal: the core's losses, the limit of the Q enhancement in receive and with
  // the strong clamp, and the oscillation's frequency shift with amplitude
  parameter real passive = 2.683;
  parameter real vlim_rx = 0.3 from (0:inf);
  parameter real vlim_cal = 0.2 from (0:inf);
  parameter real kappa = 0.0;

  // gain stage, squarer, detector filter, slicer and limiter
  parameter real gain_stage = 31.6;
  parameter real stage_swing = 0.3 from (0:inf);
  parameter real squarer_nut = 0.036 from (0:inf);
  parameter real squarer_coupling = 0.94;
  parameter real tau_detector = 0.15e-6 from (0:inf);
  parameter real slicer_width = 2e-3 from (0:inf);
  parameter real cal_level = 0.08 from (0:inf);
  parameter real limiter_width = 5e-3 from (0:inf);
  parameter real logic_width = 0.02 from (0:inf);
  parameter real r_out = 1e3 from (0:inf);

  real tnorm, level, x, y, f_code, q_code, lnf0, damping, gain, negative, vlim, omega;
  real vin, v1, v2, stage, squared, enabled, clamped, clock_target, detect_target, trip;

  analog begin
    tnorm = 1 / (2 * `M_PI * 20e6);
    level = V(vddd, vss);

    // codes from the logic's bit lines
    f_code = (1 + tanh((V(f0, vss) - level / 2) / logic_width)) / 2
           + 2 * (1 + tanh((V(f1, vss) - level / 2) / logic_width)) / 2
           + 4 * (1 + tanh((V(f2, vss) - level / 2) / logic_width)) / 2
           + 8 * (1 + tanh((V(f3, vss) - level / 2) / logic_width)) / 2
           + 16 * (1 + tanh((V(f4, vss) - level / 2) / logic_width)) / 2
           + 32 * (1 + tanh((V(f5, vss) - level / 2) / logic_width)) / 2
           + 64 * (1 + tanh((V(f6, vss) - level / 2) / logic_width)) / 2;
    q_code = (1 + tanh((V(q0, vss) - level / 2) / logic_width)) / 2
           + 2 * (1 + tanh((V(q1, vss) - level / 2) / logic_width)) / 2
           + 4 * (1 + tanh((V(q2, vss) - level / 2) / logic_width)) / 2
           + 8 * (1 + tanh((V(q3, vss) - level / 2) / logic_width)) / 2
           + 16 * (1 + tanh((V(q4, vss) - level / 2) / logic_width)) / 2
           + 32 * (1 + tanh((V(q5, vss) - level / 2) / logic_width)) / 2
           + 64 * (1 + tanh((V(q6, vss) - level / 2) / logic_width)) / 2;
    enabled = (1 + tanh((V(lim_en, vss) - level / 2) / logic_width)) / 2;
    clamped = (1 + tanh((V(clamp_en, vss) - level / 2) / logic_width)) / 2;

    // small-signal filter against both codes
    x = (f_code - 64) / 64;
    y = (q_code - 64) / 64;
    lnf0 = lf00 + x * (lf10 + x * (lf20 + x * (lf30 + x * lf40))) + y * (lf01 + lf11 * x)
         + lf02 * y * y;
    damping = d00 + x * (d10 + x * (d20 + x * d30)) + y * (d01 + x * (d11 + x * d21))
            + y * y * (d02 + d12 * x + y * (d03 + d13 * x + d04 * y));
    gain = exp(lg0 + x * (lg1 + x * lg2));

    // Q enhancement, limited by tanh, and the frequency pulled by the amplitude
    negative = passive - damping;
    vlim = vlim_rx + (vlim_cal - vlim_rx) * clamped;
    vin = V(inp, inn);
    v1 = V(bandpass, vss);
    v2 = V(quadrature, vss);
    omega = 2 * `M_PI * exp(lnf0) * (1 + kappa * (v1 * v1 + v2 * v2));

    // filter states, scaled to 20 MHz
    I(bandpass, vss) <+ tnorm * ddt(v1)
        - tnorm * omega * (v2 - passive * v1 + negative * vlim * tanh(v1 / vlim) + gain * vin);
    I(quadrature, vss) <+ tnorm * ddt(v2) + tnorm * omega * v1;

    // filter output, split about vss
    I(outp, vss) <+ (V(outp, vss) - v1 / 2) / r_out;
    I(outn, vss) <+ (V(outn, vss) + v1 / 2) / r_out;

    // gain stage into the squarer and the detector's low-pass
    stage = stage_swing * tanh(gain_stage * v1 / stage_swing);
    squared = squarer_coupling * squarer_nut * ln(cosh(stage / (2 * squarer_nut)));
    I(envelope, vss) <+ tau_detector * ddt(V(envelope, vss)) + V(envelope, vss) - squared;

    // slicer against vth, or against its calibration level while lim_en is high, and the
    // limiter while lim_en is high
    trip = V(vth, vss) + (cal_level - V(vth, vss)) * enabled;
    detect_target = level * (1 + tanh((V(envelope, vss) - trip) / slicer_width)) / 2;
    clock_target = level * enabled * (1 + tanh(stage / limiter_width)) / 2;
    I(osc_det, vss) <+ (V(osc_det, vss) - detect_target) / r_out;
    I(lim_clk, vss) <+ (V(lim_clk, vss) - clock_target) / r_out;
  end
endmodule
