// Lonchop test controller

module lonchop_tctl (
  input  logic       rst_n,
  input  logic       tsck,
  input  logic       tsdi,
  output logic       mux_en,
  output logic [1:0] sel,
  output logic       chop_dis
);

  localparam logic [7:0] KEY = 8'hA5;

  logic [3:0]  count_q;
  logic [14:0] shift_q;
  logic [3:0]  command_q;
  logic [15:0] frame;
  logic        frame_end;
  logic        frame_valid;

  // Decode the frame as it completes on the 16th edge
  assign frame       = {shift_q, tsdi};
  assign frame_end   = (count_q == 4'd15);
  assign frame_valid = (frame[7:0] == KEY) && (frame[11:8] == 4'b0000);

  // Count bits and shift the frame in, MSB first
  always_ff @(posedge tsck or negedge rst_n) begin
    if (!rst_n) begin
      count_q <= 4'd0;
      shift_q <= 15'd0;
    end else begin
      count_q <= count_q + 4'd1;
      shift_q <= frame[14:0];
    end
  end

  // Load the command at the frame end, or fall back to mission mode
  always_ff @(posedge tsck or negedge rst_n) begin
    if (!rst_n)
      command_q <= 4'd0;
    else if (frame_end)
      command_q <= frame_valid ? frame[15:12] : 4'd0;
  end

  assign {mux_en, sel, chop_dis} = command_q;

endmodule
