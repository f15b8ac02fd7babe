// ==============================================================================
// logic_undriven.sv    sh_ctrl with tmb, tmbb and tmob left undriven
// ==============================================================================

module sh_ctrl (
    input  wire       ck1,
    input  wire       ck2,
    input  wire [1:0] tm,
    input  wire       rst_n,
    output wire       ph1,
    output wire       ph1b,
    output wire       ph1e,
    output wire       ph1eb,
    output wire       ph2,
    output wire       ph2b,
    output wire       cp1,
    output wire       cp1b,
    output wire       cp2,
    output wire       cp2b,
    output wire       tmu,
    output wire       tmub,
    output wire       tmo,
    output wire       tmob,
    output wire       tmb,
    output wire       tmbb
);

  // ----------------------------------------------------------------------------
  // Reset synchroniser
  // ----------------------------------------------------------------------------

  logic [1:0] reset_pipe;
  wire        reset_sync_n = reset_pipe[1];

  always_ff @(posedge ck1 or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  // ----------------------------------------------------------------------------
  // Test-mode synchroniser and mode register
  // ----------------------------------------------------------------------------

  logic [1:0] tm_meta;
  logic [1:0] tm_sync;
  logic [1:0] mode;

  always_ff @(posedge ck1 or negedge reset_sync_n)
    if (!reset_sync_n) begin
      tm_meta <= 2'b00;
      tm_sync <= 2'b00;
      mode    <= 2'b00;
    end else begin
      tm_meta <= tm;
      tm_sync <= tm_meta;
      mode    <= tm_sync;
    end

  // ----------------------------------------------------------------------------
  // Phase gating
  // ----------------------------------------------------------------------------

  // Each enable is latched in the gating cell while its clock is low, so a mode
  // change or a reset never cuts a phase short. The ck1 gate takes tm_sync, one
  // register ahead of mode, so that the phases stop on the same ck1 edge at
  // which mode turns the test switches on.
  wire ck1_gated;
  wire ck2_gated;
  wire ph1_delayed;
  wire ph2_early;

  sg13g2_lgcp_1        gate_ck1  (.GCLK(ck1_gated),   .CLK(ck1), .GATE(~tm_sync[0]));  // kit's one size, light load
  sg13g2_lgcp_1        gate_ck2  (.GCLK(ck2_gated),   .CLK(ck2), .GATE(~mode[0]));     // kit's one size, light load

  // sd3 is the shortest kit delay that opens S1 0.2 ns after S2 at ff_cold
  // (0.25 ns there, where sd1 gives 0.10 ns and sd2 0.14 ns)
  sg13g2_dlygate4sd3_1 delay_ph1 (.X(ph1_delayed),    .A(ck1_gated));

  // S3 waits for the driven ph1 net itself, so S1 and S3 never conduct together
  assign ph2_early = ck2_gated & ~ph1;

  // ----------------------------------------------------------------------------
  // Output drivers
  // ----------------------------------------------------------------------------

  sh_ctrl_drive drive_ph1e (.a(ck1_gated),   .y(ph1e), .yb(ph1eb));
  sh_ctrl_drive drive_ph1  (.a(ph1_delayed), .y(ph1),  .yb(ph1b));
  sh_ctrl_drive drive_ph2  (.a(ph2_early),   .y(ph2),  .yb(ph2b));
  sh_ctrl_drive drive_cp1  (.a(ck1),         .y(cp1),  .yb(cp1b));
  sh_ctrl_drive drive_cp2  (.a(ck2),         .y(cp2),  .yb(cp2b));
  sh_ctrl_drive drive_tmu  (.a(mode[0]),     .y(tmu),  .yb(tmub));
  sh_ctrl_drive drive_tmo  (.a(mode[0]),     .y(tmo),  .yb());
  sh_ctrl_drive drive_tmb  (.a(mode[1]),     .y(),     .yb());

endmodule

// ------------------------------------------------------------------------------
// Complementary driver for one transmission gate
// ------------------------------------------------------------------------------

// The complement needs one more inversion than the true output. That inversion
// is an inv_8 driving a single buf_16 input, so it adds only about 20 ps, and
// both outputs leave through identical buf_16 cells.
module sh_ctrl_drive (
    input  wire a,
    output wire y,
    output wire yb
);

  wire a_buffered;
  wire a_inverted;

  sg13g2_buf_4  split    (.X(a_buffered), .A(a));           // keeps the 16x inputs off weak sources
  sg13g2_buf_16 true_out (.X(y),          .A(a_buffered));  // 0.3 pF in under 0.2 ns at ss corners
  sg13g2_inv_8  invert   (.Y(a_inverted), .A(a_buffered));  // fanout about 1.5, skew under 25 ps
  sg13g2_buf_16 comp_out (.X(yb),         .A(a_inverted));  // matches true_out edge for edge

endmodule
