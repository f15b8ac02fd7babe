// ==============================================================================
// logic_fatal.sv       Bench stopped by a run-time error after its figure
// ==============================================================================

`timescale 1ns/1ps

module logic_fatal;

  initial begin
    $display("failures = 0");
    #10.0;
    $fatal(1, "stopped");
  end

endmodule
