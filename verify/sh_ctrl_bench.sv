// ==============================================================================
// sh_ctrl_bench.sv     Self-checking testbench of sh_ctrl
// ==============================================================================

`timescale 1ns/1ps

module sh_ctrl_bench;

  // ----------------------------------------------------------------------------
  // Timing and limits
  // ----------------------------------------------------------------------------

  localparam real PERIOD     = 100.0;  // ns, 10 MHz
  localparam real START      = 10.0;   // ns, first ck1 rise
  localparam real SETTLE     = 1.5;    // ns, strobes skip this long after any input edge
  localparam real STROBE     = 0.1;    // ns
  localparam real MIN_LEAD   = 0.2;    // ns, ph1e ahead of ph1 at both edges
  localparam real MAX_SKEW   = 0.1;    // ns, a complement may disagree this long
  localparam real RUNT_SHORT = 1.0;    // ns, a phase may be this much shorter than its clock
  localparam int  SHOWN      = 40;     // failures printed in full
  localparam int  EVENTS     = 240;    // random tm and reset events

  // ----------------------------------------------------------------------------
  // Device and model
  // ----------------------------------------------------------------------------

  logic       ck1 = 1'b0;
  logic       ck2 = 1'b0;
  logic [1:0] tm  = 2'b00;
  logic       rst_n;

  wire ph1, ph1b, ph1e, ph1eb, ph2, ph2b, cp1, cp1b, cp2, cp2b;
  wire tmu, tmub, tmo, tmob, tmb, tmbb;

  sh_ctrl dut (
      .ck1(ck1), .ck2(ck2), .tm(tm), .rst_n(rst_n),
      .ph1(ph1),   .ph1b(ph1b), .ph1e(ph1e), .ph1eb(ph1eb), .ph2(ph2), .ph2b(ph2b),
      .cp1(cp1),   .cp1b(cp1b), .cp2(cp2),   .cp2b(cp2b),
      .tmu(tmu),   .tmub(tmub), .tmo(tmo),   .tmob(tmob),   .tmb(tmb), .tmbb(tmbb));

  wire model_ph1, model_ph1e, model_ph2, model_cp1, model_cp2;
  wire model_tmu, model_tmo, model_tmb;

  sh_ctrl_model model (
      .ck1(ck1), .ck2(ck2), .tm(tm), .rst_n(rst_n),
      .ph1(model_ph1), .ph1e(model_ph1e), .ph2(model_ph2), .cp1(model_cp1), .cp2(model_cp2),
      .tmu(model_tmu), .tmo(model_tmo),   .tmb(model_tmb));

  // Output groups, true outputs in the upper byte and complements below
  localparam int OUTPUTS = 16;

  wire [7:0] trues       = {ph1,  ph1e,  ph2,  cp1,  cp2,  tmu,  tmo,  tmb};
  wire [7:0] complements = {ph1b, ph1eb, ph2b, cp1b, cp2b, tmub, tmob, tmbb};
  wire [7:0] predicted   = {model_ph1, model_ph1e, model_ph2, model_cp1, model_cp2,
                            model_tmu, model_tmo, model_tmb};

  wire [OUTPUTS-1:0] observed = {trues, complements};
  wire [OUTPUTS-1:0] expected = {predicted, ~predicted};

  string names [OUTPUTS] = '{"ph1",  "ph1e",  "ph2",  "cp1",  "cp2",  "tmu",  "tmo",  "tmb",
                             "ph1b", "ph1eb", "ph2b", "cp1b", "cp2b", "tmub", "tmob", "tmbb"};

  // ----------------------------------------------------------------------------
  // Failure count
  // ----------------------------------------------------------------------------

  int    failures = 0;
  bit    armed    = 1'b0;
  string failed_checks [$];
  int    failed_counts [$];

  task automatic fail(input string check, input string detail);
    int found = -1;

    failures++;
    foreach (failed_checks[i])
      if (failed_checks[i] == check)
        found = i;
    if (found < 0) begin
      failed_checks.push_back(check);
      failed_counts.push_back(1);
    end else begin
      failed_counts[found]++;
    end

    if (failures <= SHOWN)
      $display("fail at %0.3f ns, %s: %s", $realtime, check, detail);
  endtask

  // ----------------------------------------------------------------------------
  // Clocks
  // ----------------------------------------------------------------------------

  // gap is the non-overlap at each of the two clock handovers
  real gap       = 1.0;
  real high_time = PERIOD / 2.0 - 1.0;
  int  ck1_rises = 0;

  initial begin
    #(START);
    forever begin
      high_time = PERIOD / 2.0 - gap;
      ck1 = 1'b1;
      #(high_time) ck1 = 1'b0;
      #(gap)       ck2 = 1'b1;
      #(high_time) ck2 = 1'b0;
      #(gap);
    end
  end

  always @(posedge ck1)
    ck1_rises++;

  // ----------------------------------------------------------------------------
  // Comparison with the model
  // ----------------------------------------------------------------------------

  // A mismatch counts once for each run of failing strobes, so that one wrong
  // pulse is one failure and not hundreds.
  real               last_input = 0.0;
  logic [OUTPUTS-1:0] mismatch_before = '0;

  always @(ck1 or ck2 or tm or rst_n)
    last_input = $realtime;

  initial begin
    #(STROBE / 2.0);
    forever begin
      #(STROBE);
      if (armed && $realtime - last_input >= SETTLE) begin
        for (int i = 0; i < OUTPUTS; i++) begin
          if (observed[i] !== expected[i] && !mismatch_before[i])
            fail({"model ", names[OUTPUTS-1-i]},
                 $sformatf("output %b, model %b, tm %b, rst_n %b",
                           observed[i], expected[i], tm, rst_n));
          mismatch_before[i] = observed[i] !== expected[i];
        end
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Phase timing
  // ----------------------------------------------------------------------------

  wire s1_on = ph1 === 1'b1 || ph1b === 1'b0;
  wire s3_on = ph2 === 1'b1 || ph2b === 1'b0;

  always @(ph1 or ph2)
    if (armed && ph1 === 1'b1 && ph2 === 1'b1)
      fail("overlap ph1 ph2", "both high");

  always @(ph1e or ph2)
    if (armed && ph1e === 1'b1 && ph2 === 1'b1)
      fail("overlap ph1e ph2", "both high");

  always @(s1_on or s3_on)
    if (armed && s1_on && s3_on)
      fail("s1 s3 together", $sformatf("ph1 %b ph1b %b ph2 %b ph2b %b", ph1, ph1b, ph2, ph2b));

  // Test loop open while the switches are clocked
  wire loop_with_phases = tmu === 1'b1 && (ph1 === 1'b1 || ph1e === 1'b1 || ph2 === 1'b1);
  real loop_start       = -1.0;

  always @(loop_with_phases)
    if (loop_with_phases)
      loop_start = $realtime;
    else if (armed && loop_start >= 0.0 && $realtime - loop_start > MAX_SKEW)
      fail("test loop with phases", $sformatf("tmu and a phase on together for %0.3f ns",
                                              $realtime - loop_start));

  // ph1e leads ph1
  // ph1e is compared as it stood MIN_LEAD before each ph1 edge, because a
  // record of the ph1e edge times can be read ahead of its own update when
  // both edges fall in one time step.
  wire #(MIN_LEAD) ph1e_ahead = ph1e;
  int              ph1e_pulses = 0;
  int              ph1_pulses  = 0;

  always @(posedge ph1e) begin
    if (armed && ph1_pulses != ph1e_pulses) begin
      fail("ph1e lead", $sformatf("%0d ph1e pulses against %0d of ph1", ph1e_pulses, ph1_pulses));
      ph1_pulses = ph1e_pulses;
    end
    ph1e_pulses++;
  end

  always @(posedge ph1) begin
    ph1_pulses++;
    if (armed && ph1e_ahead !== 1'b1)
      fail("ph1e lead", $sformatf("ph1 rose less than %0.1f ns after ph1e", MIN_LEAD));
  end

  always @(negedge ph1)
    if (armed && ph1e_ahead !== 1'b0)
      fail("ph1e lead", $sformatf("ph1 fell less than %0.1f ns after ph1e", MIN_LEAD));

  // Whole phases only
  real phase_start [3];
  wire [2:0] phases = {ph1, ph1e, ph2};

  for (genvar k = 0; k < 3; k++) begin : runt
    always @(posedge phases[k])
      phase_start[k] = $realtime;

    always @(negedge phases[k])
      if (armed && $realtime - phase_start[k] < high_time - RUNT_SHORT)
        fail({"runt ", names[2-k]},
             $sformatf("pulse of %0.3f ns on a %0.3f ns clock", $realtime - phase_start[k], high_time));
  end

  // Complements
  real disagree_start [8];

  for (genvar k = 0; k < 8; k++) begin : complement
    always @(trues[k] or complements[k])
      if (trues[k] === complements[k]) begin
        disagree_start[k] = $realtime;
      end else if (armed && $realtime - disagree_start[k] > MAX_SKEW
                   && disagree_start[k] >= 0.0) begin
        fail({"complement ", names[15-k]},
             $sformatf("true and complement equal for %0.3f ns", $realtime - disagree_start[k]));
        disagree_start[k] = -1.0;
      end else begin
        disagree_start[k] = -1.0;
      end
  end

  // ----------------------------------------------------------------------------
  // Stimulus helpers
  // ----------------------------------------------------------------------------

  // Moves to a point of the period, measured from a ck1 rise, that lies ahead
  task automatic at_offset(input real offset);
    @(posedge ck1);
    if (offset >= 0.0)
      #(offset);
    else
      #(PERIOD + offset);
  endtask

  task automatic wait_rises(input int count);
    repeat (count) @(posedge ck1);
  endtask

  function automatic logic [2:0] decoded(input logic [1:0] mode);
    return {mode[0], mode[0], mode[1]};
  endfunction

  // Checks the test outputs and the phase count of the coming two periods
  task automatic check_decode(input logic [1:0] mode, input string check);
    int first_ph1e = ph1e_pulses;

    if ({tmu, tmo, tmb} !== decoded(mode))
      fail(check, $sformatf("tmu tmo tmb %b%b%b in mode %b", tmu, tmo, tmb, mode));

    wait_rises(2);
    #(PERIOD / 2.0);

    if (mode[0] && ph1e_pulses != first_ph1e)
      fail(check, $sformatf("phases clocked in mode %b", mode));
    if (!mode[0] && ph1e_pulses - first_ph1e != 2)
      fail(check, $sformatf("%0d track phases in two periods of mode %b",
                            ph1e_pulses - first_ph1e, mode));
  endtask

  // Changes tm at a point of the period, then checks that the test outputs
  // keep the old mode for two ck1 rises and take the new one at the third
  task automatic change_mode(input logic [1:0] next, input real offset);
    logic [1:0] previous = tm;
    string      check = $sformatf("mode %b to %b", previous, next);

    at_offset(offset);
    tm = next;

    for (int rise = 1; rise <= 3; rise++) begin
      @(posedge ck1);
      #2.0;
      if (rise < 3 && {tmu, tmo, tmb} !== decoded(previous))
        fail({"latency ", check}, $sformatf("new mode after %0d ck1 rises", rise));
      if (rise == 3 && {tmu, tmo, tmb} !== decoded(next))
        fail({"latency ", check}, "new mode not taken at the third ck1 rise");
    end

    check_decode(next, {"decode ", check});
  endtask

  // Pulses rst_n low, checks that normal mode is forced at once and that the
  // mode on tm returns at the fifth ck1 rise after release
  task automatic reset_pulse(input real assert_offset, input real low_time, input real release_offset);
    at_offset(assert_offset);
    rst_n = 1'b0;

    #0.5;
    if ({tmu, tmo, tmb} !== 3'b000)
      fail("reset", $sformatf("tmu tmo tmb %b%b%b with rst_n low", tmu, tmo, tmb));

    #(low_time);
    at_offset(release_offset);
    rst_n = 1'b1;

    for (int rise = 1; rise <= 5; rise++) begin
      @(posedge ck1);
      #2.0;
      if (rise < 5 && {tmu, tmo, tmb} !== 3'b000)
        fail("reset release", $sformatf("mode %b after %0d ck1 rises", tm, rise));
      if (rise == 5 && {tmu, tmo, tmb} !== decoded(tm))
        fail("reset release", $sformatf("mode %b not taken at the fifth ck1 rise", tm));
    end
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  // Points of the period where tm or rst_n changes, from the ck1 rise (ns):
  // mid ck1, mid ck2, both gaps, and 15 ps either side of the ck1 edges and
  // of the ck2 rise.
  localparam int POINTS = 12;

  real offsets [POINTS] = '{25.0, 75.0, 49.5, -0.5, -0.015, 0.015, 48.985, 49.015,
                            99.2, 1.0, 49.985, 50.015};

  logic [1:0] walk [16] = '{2'b00, 2'b01, 2'b00, 2'b10, 2'b00, 2'b11, 2'b00, 2'b01,
                            2'b10, 2'b01, 2'b11, 2'b01, 2'b10, 2'b11, 2'b10, 2'b00};

  logic [1:0] modes [4] = '{2'b00, 2'b01, 2'b10, 2'b11};
  real        lows  [3] = '{30.0, 170.0, 320.0};

  int  seed       = 20261;
  real time_limit = 200000.0;

  initial begin
    void'($value$plusargs("time_limit_ns=%f", time_limit));
    #(time_limit);
    $display("time limit of %0.0f ns reached", time_limit);
    $finish;
  end

  initial begin
    string sdf_file;
    int    hold;
    int    choice;

    if ($value$plusargs("sdf=%s", sdf_file))
      $sdf_annotate(sdf_file, dut);
    else
      fail("setup", "no cell delays given");

    // Power-on reset
    rst_n = 1'b0;
    #1.0 armed = 1'b1;
    at_offset(55.3);
    rst_n = 1'b1;
    wait_rises(6);
    #2.0;
    check_decode(2'b00, "decode mode 00");

    // Every mode change
    for (int i = 1; i < 16; i++)
      change_mode(walk[i], offsets[i % POINTS]);

    // Reset in every mode, at every point of the period
    for (int m = 0; m < 4; m++)
      for (int i = 0; i < POINTS; i++) begin
        if (tm != modes[m])
          change_mode(modes[m], offsets[(i + 3) % POINTS]);
        reset_pulse(offsets[i], lows[(i + m) % 3], offsets[(i + 5 + m) % POINTS]);
      end

    // S3 waits for ph1, shown with the handovers shortened to 0.2 ns
    change_mode(2'b00, 25.0);
    at_offset(70.0);
    gap = 0.2;
    wait_rises(4);
    change_mode(2'b01, 25.0);
    change_mode(2'b10, 75.0);
    at_offset(70.0);
    gap = 1.0;
    wait_rises(2);

    // Random tm and reset events on a 10 ps grid offset by 5 ps, so that no
    // event falls exactly on a clock edge
    #0.005;
    for (int i = 0; i < EVENTS; i++) begin
      hold   = $dist_uniform(seed, 3, 60000);
      choice = $dist_uniform(seed, 0, 9);
      #(hold * 0.01);
      if (choice < 7)
        tm = $dist_uniform(seed, 0, 3);
      else begin
        rst_n = 1'b0;
        #($dist_uniform(seed, 1, 30000) * 0.01);
        rst_n = 1'b1;
      end
    end

    // Outputs must be known and every check quiet to the end
    wait_rises(8);
    foreach (failed_checks[i])
      $display("failed %0d times: %s", failed_counts[i], failed_checks[i]);
    $display("ck1 periods simulated: %0d", ck1_rises);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
