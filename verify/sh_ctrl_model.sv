// ==============================================================================
// sh_ctrl_model.sv     Reference model of the switch-phase logic
// ==============================================================================

module sh_ctrl_model (
    input  wire       ck1,
    input  wire       ck2,
    input  wire [1:0] tm,
    input  wire       rst_n,
    output wire       ph1,
    output wire       ph1e,
    output wire       ph2,
    output wire       cp1,
    output wire       cp2,
    output wire       tmu,
    output wire       tmo,
    output wire       tmb
);

  // ----------------------------------------------------------------------------
  // Mode selection
  // ----------------------------------------------------------------------------

  // tm is sampled at every ck1 rise and a sample becomes the mode two rises
  // later. The first two rises after reset release only clear the reset
  // synchroniser, so their samples read as normal mode.
  logic [1:0] newer_sample;
  logic [1:0] older_sample;
  logic [1:0] mode;
  int         rises_since_release;

  // Phases of the present clock pulses
  logic       track_phases;
  logic       hold_phase;

  always @(negedge rst_n) begin
    newer_sample        = 2'b00;
    older_sample        = 2'b00;
    mode                = 2'b00;
    rises_since_release = 0;
  end

  always @(posedge ck1) begin
    if (rst_n === 1'b1) begin
      mode         = older_sample;
      older_sample = newer_sample;
      newer_sample = rises_since_release >= 2 ? tm : 2'b00;
      if (rises_since_release < 2)
        rises_since_release++;
    end

    track_phases = !mode[0];
  end

  always @(posedge ck2)
    hold_phase = !mode[0];

  // ----------------------------------------------------------------------------
  // Outputs without cell delays
  // ----------------------------------------------------------------------------

  assign ph1e = ck1 & track_phases;
  assign ph1  = ph1e;
  assign ph2  = ck2 & hold_phase & !ph1;
  assign cp1  = ck1;
  assign cp2  = ck2;
  assign tmu  = mode[0];
  assign tmo  = mode[0];
  assign tmb  = mode[1];

endmodule
