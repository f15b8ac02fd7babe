// ==============================================================================
// sh_ctrl_reset.sv     Reset test of sh_ctrl for unknown outputs
// ==============================================================================

`timescale 1ns/1ps

module sh_ctrl_reset;

  localparam real PERIOD  = 100.0;  // ns, 10 MHz
  localparam real START   = 10.0;   // ns, first ck1 rise
  localparam real RELEASE = 255.3;  // ns, rst_n rises in the middle of ck2
  localparam real STROBE  = 0.1;    // ns
  localparam int  SETTLE  = 5;      // ck1 rises of the reset and mode synchronisers
  localparam int  WINDOW  = 20;     // ck1 periods counted after them

  // ----------------------------------------------------------------------------
  // Device
  // ----------------------------------------------------------------------------

  logic       ck1 = 1'b0;
  logic       ck2 = 1'b0;
  logic [1:0] tm  = 2'b00;
  logic       rst_n;

  wire [15:0] outputs;

  sh_ctrl dut (
      .ck1(ck1), .ck2(ck2), .tm(tm), .rst_n(rst_n),
      .ph1(outputs[15]), .ph1b(outputs[14]), .ph1e(outputs[13]), .ph1eb(outputs[12]),
      .ph2(outputs[11]), .ph2b(outputs[10]), .cp1(outputs[9]),   .cp1b(outputs[8]),
      .cp2(outputs[7]),  .cp2b(outputs[6]),  .tmu(outputs[5]),   .tmub(outputs[4]),
      .tmo(outputs[3]),  .tmob(outputs[2]),  .tmb(outputs[1]),   .tmbb(outputs[0]));

  // ----------------------------------------------------------------------------
  // Clocks and reset
  // ----------------------------------------------------------------------------

  initial begin
    #(START);
    forever begin
      ck1 = 1'b1;
      #(PERIOD / 2.0 - 1.0) ck1 = 1'b0;
      #1.0                  ck2 = 1'b1;
      #(PERIOD / 2.0 - 1.0) ck2 = 1'b0;
      #1.0;
    end
  end

  // rst_n is driven at time 0 as an event, because an initialiser on its
  // declaration makes no negedge and the synchroniser would stay unknown.
  initial begin
    rst_n = 1'b0;
    #(RELEASE) rst_n = 1'b1;
  end

  // ----------------------------------------------------------------------------
  // Unknown outputs
  // ----------------------------------------------------------------------------

  // An output bit counts once if it is X or Z at any strobe of the window,
  // which opens after the synchronisers' ck1 rises that follow the release.
  // The figure is the number of such bits out of the sixteen outputs.
  logic [15:0] unknown = '0;
  int          unknown_outputs;
  real         time_limit = 200000.0;

  initial begin
    void'($value$plusargs("time_limit_ns=%f", time_limit));
    #(time_limit);
    $display("time limit of %0.0f ns reached", time_limit);
    $finish;
  end

  initial begin
    string sdf_file;

    if ($value$plusargs("sdf=%s", sdf_file))
      $sdf_annotate(sdf_file, dut);

    wait (rst_n === 1'b1);
    repeat (SETTLE) @(posedge ck1);
    #(STROBE / 2.0);

    repeat (int'(WINDOW * PERIOD / STROBE)) begin
      for (int i = 0; i < 16; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz)
          unknown[i] = 1'b1;
      #(STROBE);
    end

    unknown_outputs = 0;
    for (int i = 0; i < 16; i++)
      unknown_outputs += unknown[i];
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
