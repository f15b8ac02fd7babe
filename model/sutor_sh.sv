// ==============================================================================
// sutor_sh.sv         Real-number model of the sample-and-hold
// ==============================================================================
// Times are in ns, rates in V/ns and poles and zeros in rad/ns. Voltages are
// differential.
`timescale 1ns/1ps
`default_nettype none

module sutor_sh #(
  // Track phase: the jump of the held output when the loop opens
  parameter real    track_held    = 0.0,   // per volt of the previous held output
  parameter real    track_jump    = 0.0,   // per volt of the plate jump, input minus held output
  parameter real    track_cubic   = 0.0,   // per volt cubed of the plate jump

  // Hold phase
  parameter real    delay         = 0.0,   // ck2 to the closing of the flip switches
  parameter real    slew_rise     = 0.2,   // output rising
  parameter real    slew_fall     = 0.2,   // output falling
  parameter real    pole1_re      = -0.4,
  parameter real    pole1_im      = 0.0,
  parameter real    pole2_re      = -10.0,
  parameter real    pole2_im      = 0.0,
  parameter real    pole3_re      = -20.0,
  parameter real    pole3_im      = 0.0,
  parameter real    zero1_re      = -1.0e6,
  parameter real    zero1_im      = 0.0,
  parameter real    zero2_re      = -1.0e6,
  parameter real    zero2_im      = 0.0,

  // Static errors and noise
  parameter real    gain_error    = 0.0,   // 1 / (1 + A0 beta)
  parameter real    offset        = 0.0,   // V at the output
  parameter real    noise_rms     = 0.0,   // V a held sample
  parameter integer noise_seed    = 1,

  parameter real    step          = 0.01   // output update in hold
) (
  input  wire real vin,
  input  wire      ck1,
  input  wire      ck2,
  output real      vout
);

  // ----------------------------------------------------------------------------
  // Closed-loop step response in modal form
  // ----------------------------------------------------------------------------
  // H(s) = N(s) / D(s) with N(0) = D(0) = 1. The normalised error of a step is
  // g(t) = -sum Re(c_k exp(p_k t)), with c_k = N(p_k) / (p_k D'(p_k)).
  real p_re [0:2];
  real p_im [0:2];
  real z_re [0:1];
  real z_im [0:1];
  real c_re [0:2];
  real c_im [0:2];
  real q_re [0:2];
  real q_im [0:2];
  real slope_peak;

  task automatic multiply(input real a_re, a_im, b_re, b_im, output real r_re, r_im);
    r_re = a_re * b_re - a_im * b_im;
    r_im = a_re * b_im + a_im * b_re;
  endtask

  task automatic divide(input real a_re, a_im, b_re, b_im, output real r_re, r_im);
    real size;
    size = b_re * b_re + b_im * b_im;
    r_re = (a_re * b_re + a_im * b_im) / size;
    r_im = (a_im * b_re - a_re * b_im) / size;
  endtask

  // 1 - s/r at s = a
  task automatic factor(input real a_re, a_im, r_re, r_im, output real f_re, f_im);
    real q_re, q_im;
    divide(a_re, a_im, r_re, r_im, q_re, q_im);
    f_re = 1.0 - q_re;
    f_im = -q_im;
  endtask

  function automatic real error_shape(input real t);
    real sum;
    integer k;
    sum = 0.0;
    for (k = 0; k < 3; k = k + 1)
      sum = sum - $exp(p_re[k] * t) * (c_re[k] * $cos(p_im[k] * t) - c_im[k] * $sin(p_im[k] * t));
    return sum;
  endfunction

  // Integral of g from 0 to t, with q_k = c_k / p_k
  function automatic real error_integral(input real t);
    real sum;
    integer k;
    sum = 0.0;
    for (k = 0; k < 3; k = k + 1)
      sum = sum - ($exp(p_re[k] * t) * (q_re[k] * $cos(p_im[k] * t) - q_im[k] * $sin(p_im[k] * t)) - q_re[k]);
    return sum;
  endfunction

  function automatic real error_slope(input real t);
    real sum, d_re, d_im;
    integer k;
    sum = 0.0;
    for (k = 0; k < 3; k = k + 1) begin
      d_re = c_re[k] * p_re[k] - c_im[k] * p_im[k];
      d_im = c_re[k] * p_im[k] + c_im[k] * p_re[k];
      sum = sum - $exp(p_re[k] * t) * (d_re * $cos(p_im[k] * t) - d_im * $sin(p_im[k] * t));
    end
    return sum;
  endfunction

  initial begin : residues
    integer k, j;
    real n_re, n_im, d_re, d_im, f_re, f_im, t;

    p_re[0] = pole1_re;  p_im[0] = pole1_im;
    p_re[1] = pole2_re;  p_im[1] = pole2_im;
    p_re[2] = pole3_re;  p_im[2] = pole3_im;
    z_re[0] = zero1_re;  z_im[0] = zero1_im;
    z_re[1] = zero2_re;  z_im[1] = zero2_im;

    for (k = 0; k < 3; k = k + 1) begin
      // N(p_k)
      n_re = 1.0;
      n_im = 0.0;
      for (j = 0; j < 2; j = j + 1) begin
        factor(p_re[k], p_im[k], z_re[j], z_im[j], f_re, f_im);
        multiply(n_re, n_im, f_re, f_im, n_re, n_im);
      end

      // p_k D'(p_k) = -prod over the other poles of (1 - p_k/p_j)
      d_re = -1.0;
      d_im = 0.0;
      for (j = 0; j < 3; j = j + 1)
        if (j != k) begin
          factor(p_re[k], p_im[k], p_re[j], p_im[j], f_re, f_im);
          multiply(d_re, d_im, f_re, f_im, d_re, d_im);
        end
      divide(n_re, n_im, d_re, d_im, c_re[k], c_im[k]);
      divide(c_re[k], c_im[k], p_re[k], p_im[k], q_re[k], q_im[k]);
    end

    // Steepest linear slope, which ends the slewing
    slope_peak = 0.0;
    for (t = 0.0; t < 50.0; t = t + 0.005)
      if ($abs(error_slope(t)) > slope_peak)
        slope_peak = $abs(error_slope(t));
  end

  // ----------------------------------------------------------------------------
  // Track phase
  // ----------------------------------------------------------------------------
  real sampled;
  real held;

  initial vout = 0.0;

  always @(posedge ck1) begin : track
    real jump;
    held = vout;
    jump = vin - held;
    vout = held + track_held * held + track_jump * jump + track_cubic * jump * jump * jump;
  end

  always @(negedge ck1)
    sampled = vin;

  // ----------------------------------------------------------------------------
  // Hold phase
  // ----------------------------------------------------------------------------
  // The output waits for the flip switches. A step whose linear response would
  // need more than the slew rate is taken as a ramp at the slew rate, which the
  // closed loop then follows, so the output leaves the slewing with the speed
  // and lag that the loop gives it. A smaller step settles as the closed loop.
  integer seed;
  real    final_value;
  real    start_error;
  real    ramp_time;
  real    hold_start;

  initial seed = noise_seed;

  function automatic real hold_error(input real t);
    real after;
    if (t < delay)
      return start_error;
    after = t - delay;
    if (ramp_time == 0.0)
      return start_error * error_shape(after);
    if (after < ramp_time)
      return start_error * (1.0 - (after - error_integral(after)) / ramp_time);
    return start_error * (error_integral(after) - error_integral(after - ramp_time)) / ramp_time;
  endfunction

  always @(posedge ck2) begin : hold
    real rate;
    hold_start  = $realtime;
    final_value = (1.0 - gain_error) * sampled + offset
                  + noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    start_error = vout - final_value;

    rate = (start_error > 0.0) ? slew_fall : slew_rise;
    if ($abs(start_error) * slope_peak > rate)
      ramp_time = $abs(start_error) / rate;
    else
      ramp_time = 0.0;

    while (ck2) begin
      vout = final_value + hold_error($realtime - hold_start);
      #(step);
    end
  end

endmodule

`default_nettype wire
