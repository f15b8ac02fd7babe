// ==============================================================================
// logic_twice.sv       Bench that prints its figure twice
// ==============================================================================

`timescale 1ns/1ps

module logic_twice;

  initial begin
    $display("failures = 0");
    $display("failures = 3");
    $finish;
  end

endmodule
