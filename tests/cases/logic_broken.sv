// ==============================================================================
// logic_broken.sv      Bench with a syntax error
// ==============================================================================

`timescale 1ns/1ps

module logic_broken;

  initial begin
    $display("failures = 0")
    $finish;
  end

endmodule
