// ==============================================================================
// logic_endless.sv     Bench that never finishes by itself
// ==============================================================================

`timescale 1ns/1ps

module logic_endless;

  logic ck = 1'b0;
  real  time_limit = 1000.0;

  always #50.0 ck = !ck;

  initial begin
    void'($value$plusargs("time_limit_ns=%f", time_limit));
    #(time_limit);
    $display("time limit of %0.0f ns reached", time_limit);
    $display("failures = 0");
    $finish;
  end

endmodule
