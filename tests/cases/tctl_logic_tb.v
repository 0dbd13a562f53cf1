// Pins of tctl_outputs.v through the logic wrapper: reset, a clocked 1, an x on TSDI, then a 0
`timescale 1ns / 1ps
module tctl_logic_tb;
  reg [2:0] pins = 3'b000;
  wire [4:0] commands;

  lonchop_tctl_logic logic_form (.pins(pins), .commands(commands));

  initial begin
    #5 $display("reset: %b", commands);
    #5 pins[2] = 1'b1;
    #2 pins[0] = 1'b1;
    #8 pins[1] = 1'b1;
    #10 $display("clocked: %b", commands);
    #10 pins[0] = 1'bx;
    #10 $display("unknown: %b", commands);
    #10 pins[0] = 1'b0;
    #10 $display("cleared: %b", commands);
    $finish;
  end
endmodule
