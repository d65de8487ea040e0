`timescale 1ns / 1ps

module logic_broken_tb;
  initial begin
    $display("checks = 1")
    $finish;
  end
endmodule
