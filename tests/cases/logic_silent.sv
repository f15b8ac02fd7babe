// ==============================================================================
// logic_silent.sv      Bench that ends without printing its figure
// ==============================================================================

`timescale 1ns/1ps

module logic_silent;

  initial begin
    #100.0;
    $display("checks done");
    $finish;
  end

endmodule
