// Test controller reset test
`timescale 1ns/1ps

module tctl_reset_tb;

  localparam real HALF = 50.0;

  reg        rst_n;
  reg        tsck;
  reg        tsdi;
  wire       mux_en;
  wire [1:0] sel;
  wire       chop_dis;

  lonchop_tctl dut (
    .rst_n(rst_n), .tsck(tsck), .tsdi(tsdi),
    .mux_en(mux_en), .sel(sel), .chop_dis(chop_dis)
  );

  integer checks = 0;
  integer unknown = 0;
  integer wrong = 0;

  // Count outputs that are x or z, and known outputs off the expected value
  task check(input [8*32-1:0] label, input [3:0] expected);
    reg [3:0] outputs;
    integer bit_index;
    begin
      outputs = {mux_en, sel, chop_dis};
      checks = checks + 1;
      for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1)
        if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
          unknown = unknown + 1;
      if (^outputs !== 1'bx && outputs !== expected) begin
        wrong = wrong + 1;
        $display("FAIL %0s: outputs %b, expected %b", label, outputs, expected);
      end else if (^outputs === 1'bx) begin
        $display("FAIL %0s: outputs %b are unknown", label, outputs);
      end
    end
  endtask

  task clock_bit(input bit_value);
    begin
      tsdi = bit_value;
      #(HALF);
      tsck = 1'b1;
      #(HALF);
      tsck = 1'b0;
    end
  endtask

  task send_frame(input [15:0] frame);
    integer index;
    begin
      for (index = 15; index >= 0; index = index - 1)
        clock_bit(frame[index]);
      tsdi = 1'b0;
    end
  endtask

  integer index;

  initial begin
    // Power-up: every input unknown until the pull-downs take over
    rst_n = 1'bx;
    tsck = 1'bx;
    tsdi = 1'bx;
    #(10.0);
    rst_n = 1'b0;
    tsck = 1'b0;
    tsdi = 1'b0;
    #(HALF);
    check("power-up in reset", 4'h0);

    // Clock and data toggling in reset, with unknown data
    for (index = 0; index < 20; index = index + 1) begin
      tsdi = (index % 3 == 0) ? 1'bx : index[0];
      #(HALF);
      tsck = 1'b1;
      #(HALF);
      tsck = 1'b0;
      check("clocked in reset", 4'h0);
    end
    tsdi = 1'b0;

    // Release, then idle edges and a valid frame
    rst_n = 1'b1;
    #(HALF);
    check("after release", 4'h0);
    for (index = 0; index < 16; index = index + 1) begin
      clock_bit(1'b0);
      check("idle frame", 4'h0);
    end
    send_frame(16'hF0A5);
    check("frame after reset", 4'hF);

    // Reset in the middle of the next frame
    for (index = 15; index >= 8; index = index - 1)
      clock_bit(index[0]);
    rst_n = 1'b0;
    #(HALF);
    check("reset in a frame", 4'h0);
    rst_n = 1'b1;
    #(HALF);
    check("release in a frame", 4'h0);
    send_frame(16'h90A5);
    check("frame after a second reset", 4'h9);

    $display("checks = %0d", checks);
    $display("wrong_outputs = %0d", wrong);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
