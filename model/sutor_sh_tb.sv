// ==============================================================================
// sutor_sh_tb.sv      Settle sequence and coherent sine on the model
// ==============================================================================
`timescale 1ns/1ps
`default_nettype none

module sutor_sh_tb #(
  parameter real    track_held  = 0.0,
  parameter real    track_jump  = 0.0,
  parameter real    track_cubic = 0.0,
  parameter real    delay       = 0.0,
  parameter real    slew_rise   = 0.2,
  parameter real    slew_fall   = 0.2,
  parameter real    pole1_re    = -0.4,
  parameter real    pole1_im    = 0.0,
  parameter real    pole2_re    = -10.0,
  parameter real    pole2_im    = 0.0,
  parameter real    pole3_re    = -20.0,
  parameter real    pole3_im    = 0.0,
  parameter real    zero1_re    = -1.0e6,
  parameter real    zero1_im    = 0.0,
  parameter real    zero2_re    = -1.0e6,
  parameter real    zero2_im    = 0.0,
  parameter real    gain_error  = 0.0,
  parameter real    offset      = 0.0,
  parameter real    noise_rms   = 0.0,
  parameter integer noise_seed  = 1,

  // Record: 0 runs the settle sequence, otherwise that many sine samples
  parameter integer record      = 0,
  parameter integer record_bin  = 321,
  parameter integer skip        = 8,
  parameter real    amplitude   = 0.45,
  parameter real    step        = 0.01
);

  // ----------------------------------------------------------------------------
  // Clock timing of the transistor benches
  // ----------------------------------------------------------------------------
  // 50 % points of 10 MHz clocks with 125 ps edges, 1 ns apart at the 10 % level
  localparam real TRACK_TIME  = 48.875;
  localparam real GAP         = 1.125;
  localparam real HOLD_TIME   = 48.875;
  localparam real SAMPLE_TIME = 47.9375;
  localparam real LONG_HOLD   = 450.0;
  localparam real PERIOD      = 100.0;
  localparam real PI          = 3.14159265358979;

  real  vin;
  real  vout;
  logic ck1 = 1'b0;
  logic ck2 = 1'b1;
  integer wave;
  integer samples;

  sutor_sh #(
    .track_held(track_held), .track_jump(track_jump), .track_cubic(track_cubic),
    .delay(delay), .slew_rise(slew_rise), .slew_fall(slew_fall),
    .pole1_re(pole1_re), .pole1_im(pole1_im), .pole2_re(pole2_re), .pole2_im(pole2_im),
    .pole3_re(pole3_re), .pole3_im(pole3_im),
    .zero1_re(zero1_re), .zero1_im(zero1_im), .zero2_re(zero2_re), .zero2_im(zero2_im),
    .gain_error(gain_error), .offset(offset), .noise_rms(noise_rms), .noise_seed(noise_seed),
    .step(step)
  ) dut (
    .vin(vin), .ck1(ck1), .ck2(ck2), .vout(vout)
  );

  // ----------------------------------------------------------------------------
  // One sample: track, gap, hold
  // ----------------------------------------------------------------------------
  // The input is set before each edge that reads it, so the model never sees
  // it change in the same time step.
  task automatic sample(input real track_level, input real sampled_level, input real hold_time);
    vin = track_level;
    #0.001 ck1 = 1;
    #(TRACK_TIME - 0.002) vin = sampled_level;
    #0.001 ck1 = 0;
    #(GAP) ck2 = 1;
    fork
      #(SAMPLE_TIME) $fdisplay(samples, "%.9e", vout);
      #(hold_time) ck2 = 0;
    join
    #(GAP - 0.001);
  endtask

  // Input of sample n, lead ns before the end of its track
  function automatic real tone(input integer n, input real lead);
    return amplitude * $sin(2.0 * PI * record_bin * (n - lead / PERIOD) / record);
  endfunction

  // ----------------------------------------------------------------------------
  // Waveform during the settle sequence
  // ----------------------------------------------------------------------------
  initial
    if (record == 0) begin
      wave = $fopen("model_settle_wave.txt", "w");
      $fdisplay(wave, "time_ns vout_v ck2");
      forever begin
        $fdisplay(wave, "%.4f %.9e %0d", $realtime, vout, ck2);
        #(step);
      end
    end

  // ----------------------------------------------------------------------------
  // Parameters as received
  // ----------------------------------------------------------------------------
  initial begin
    $display("parameter track_held = %.15e", track_held);
    $display("parameter track_jump = %.15e", track_jump);
    $display("parameter track_cubic = %.15e", track_cubic);
    $display("parameter delay = %.15e", delay);
    $display("parameter slew_rise = %.15e", slew_rise);
    $display("parameter slew_fall = %.15e", slew_fall);
    $display("parameter pole1_re = %.15e", pole1_re);
    $display("parameter pole1_im = %.15e", pole1_im);
    $display("parameter pole2_re = %.15e", pole2_re);
    $display("parameter pole2_im = %.15e", pole2_im);
    $display("parameter pole3_re = %.15e", pole3_re);
    $display("parameter pole3_im = %.15e", pole3_im);
    $display("parameter zero1_re = %.15e", zero1_re);
    $display("parameter zero1_im = %.15e", zero1_im);
    $display("parameter zero2_re = %.15e", zero2_re);
    $display("parameter zero2_im = %.15e", zero2_im);
    $display("parameter gain_error = %.15e", gain_error);
    $display("parameter offset = %.15e", offset);
    $display("parameter noise_rms = %.15e", noise_rms);
    $display("parameter noise_seed = %0d", noise_seed);
  end

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------
  initial begin : stimulus
    integer n;
    vin = 0.0;
    samples = $fopen("model_samples.txt", "w");
    #(HOLD_TIME + GAP - 0.001);

    if (record == 0) begin
      // -0.5, +0.5 and back, then the two long holds of the settle row
      sample(0.5, 0.5, HOLD_TIME);
      sample(-0.5, -0.5, HOLD_TIME);
      sample(0.5, 0.5, HOLD_TIME);
      sample(-0.5, -0.5, HOLD_TIME);
      sample(0.5, 0.5, LONG_HOLD);
      sample(-0.5, -0.5, LONG_HOLD);
    end else
      for (n = -skip; n < record; n = n + 1)
        sample(tone(n, TRACK_TIME), tone(n, 0.0), HOLD_TIME);

    $fclose(samples);
    $finish;
  end

endmodule

`default_nettype wire
