// Test controller testbench
`timescale 1ns/1ps

module tctl_tb;

  localparam real HALF = 50.0;
  localparam [7:0] KEY = 8'hA5;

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
  integer failures = 0;

  // Reference model: the bits sampled since reset, decoded every 16th
  integer model_bits;
  reg [15:0] model_window;
  reg [3:0] model_command;

  task model_reset;
    begin
      model_bits = 0;
      model_window = 16'h0000;
      model_command = 4'h0;
    end
  endtask

  task model_sample(input bit_value);
    reg key_ok;
    reg reserved_ok;
    begin
      model_window = {model_window[14:0], bit_value};
      model_bits = model_bits + 1;
      if (model_bits % 16 == 0) begin
        key_ok = (model_window[7] == KEY[7]) && (model_window[6] == KEY[6]) &&
                 (model_window[5] == KEY[5]) && (model_window[4] == KEY[4]) &&
                 (model_window[3] == KEY[3]) && (model_window[2] == KEY[2]) &&
                 (model_window[1] == KEY[1]) && (model_window[0] == KEY[0]);
        reserved_ok = (model_window[11:8] === 4'b0000);
        model_command = (key_ok && reserved_ok) ? model_window[15:12] : 4'h0;
      end
    end
  endtask

  // Tester actions
  function [15:0] frame_of(input [3:0] command, input [3:0] reserved, input [7:0] key);
    frame_of = {command, reserved, key};
  endfunction

  task apply_reset;
    begin
      rst_n = 1'b0;
      #(HALF);
      model_reset;
      rst_n = 1'b1;
      #(HALF);
    end
  endtask

  // TSDI changes with the falling edge and is sampled on the rising one
  task clock_bit(input bit_value);
    begin
      tsdi = bit_value;
      #(HALF);
      tsck = 1'b1;
      model_sample(bit_value);
      #(HALF);
      tsck = 1'b0;
    end
  endtask

  // A glitch gives an extra rising edge in the low half of the bit
  task clock_bit_extra(input bit_value);
    begin
      tsdi = bit_value;
      #(HALF / 2);
      tsck = 1'b1;
      model_sample(bit_value);
      #(5.0);
      tsck = 1'b0;
      #(HALF / 2 - 5.0);
      tsck = 1'b1;
      model_sample(bit_value);
      #(HALF);
      tsck = 1'b0;
    end
  endtask

  task clock_bit_missing(input bit_value);
    begin
      tsdi = bit_value;
      #(2 * HALF);
    end
  endtask

  // Shift a frame MSB first, with an optional glitch at one position
  localparam integer CLEAN = 0, EXTRA = 1, MISSING = 2;

  task send_frame(input [15:0] frame, input integer glitch, input integer position);
    integer index;
    begin
      for (index = 0; index < 16; index = index + 1) begin
        if (index == position && glitch == EXTRA)
          clock_bit_extra(frame[15 - index]);
        else if (index == position && glitch == MISSING)
          clock_bit_missing(frame[15 - index]);
        else
          clock_bit(frame[15 - index]);
      end
      tsdi = 1'b0;
    end
  endtask

  task send_bits(input [31:0] bits, input integer count);
    integer index;
    begin
      for (index = count - 1; index >= 0; index = index - 1)
        clock_bit(bits[index]);
      tsdi = 1'b0;
    end
  endtask

  // Checks
  task check_model(input [8*40-1:0] label);
    reg [3:0] outputs;
    begin
      outputs = {mux_en, sel, chop_dis};
      checks = checks + 1;
      if (outputs !== model_command) begin
        failures = failures + 1;
        $display("FAIL %0s: outputs %b, reference model %b", label, outputs, model_command);
      end
    end
  endtask

  task check_expected(input [8*40-1:0] label, input [3:0] expected);
    reg [3:0] outputs;
    begin
      outputs = {mux_en, sel, chop_dis};
      checks = checks + 1;
      if (outputs !== expected) begin
        failures = failures + 1;
        $display("FAIL %0s: outputs %b, expected %b", label, outputs, expected);
      end
    end
  endtask

  task check_sent_or_mission(input [8*40-1:0] label, input [3:0] sent);
    reg [3:0] outputs;
    begin
      outputs = {mux_en, sel, chop_dis};
      checks = checks + 1;
      if (outputs !== sent && outputs !== 4'h0) begin
        failures = failures + 1;
        $display("FAIL %0s: outputs %b, neither mission mode nor the command sent %b", label, outputs, sent);
      end
    end
  endtask

  integer command;
  integer position;
  integer index;
  integer group_start;
  reg [7:0] wrong_keys [0:5];

  initial begin
    rst_n = 1'bx;
    tsck = 1'b0;
    tsdi = 1'b0;
    model_reset;
    #(1.0);

    // Key entry of every command, back to back
    group_start = failures;
    apply_reset;
    check_expected("reset", 4'h0);
    for (command = 0; command < 16; command = command + 1) begin
      send_frame(frame_of(command, 4'h0, KEY), CLEAN, -1);
      check_model("key entry");
      check_expected("key entry", command);
    end
    $display("key entry: %0d failures", failures - group_start);

    // Wrong keys after a loaded command
    group_start = failures;
    wrong_keys[0] = 8'h00;
    wrong_keys[1] = 8'hFF;
    wrong_keys[2] = 8'h5A;
    wrong_keys[3] = 8'hA4;
    wrong_keys[4] = 8'h4B;
    wrong_keys[5] = 8'hD2;
    for (command = 1; command < 16; command = command + 2) begin
      for (index = 0; index < 8; index = index + 1) begin
        send_frame(frame_of(4'hF, 4'h0, KEY), CLEAN, -1);
        send_frame(frame_of(command, 4'h0, KEY ^ (8'h01 << index)), CLEAN, -1);
        check_model("key bit error");
        check_expected("key bit error", 4'h0);
      end
      for (index = 0; index < 6; index = index + 1) begin
        send_frame(frame_of(4'hF, 4'h0, KEY), CLEAN, -1);
        send_frame(frame_of(command, 4'h0, wrong_keys[index]), CLEAN, -1);
        check_model("wrong key");
        check_expected("wrong key", 4'h0);
      end
    end
    $display("wrong key: %0d failures", failures - group_start);

    // Reserved bits set one at a time
    group_start = failures;
    for (index = 0; index < 4; index = index + 1) begin
      send_frame(frame_of(4'hF, 4'h0, KEY), CLEAN, -1);
      send_frame(frame_of(4'h9, 4'h1 << index, KEY), CLEAN, -1);
      check_model("reserved bit");
      check_expected("reserved bit", 4'h0);
    end
    $display("reserved bits: %0d failures", failures - group_start);

    // Short frames leave the register alone until the counter wraps
    group_start = failures;
    apply_reset;
    send_frame(frame_of(4'h9, 4'h0, KEY), CLEAN, -1);
    send_bits({16'h0, frame_of(4'h6, 4'h0, KEY)} >> 1, 15);
    check_model("short frame, 15 bits");
    check_expected("short frame, 15 bits", 4'h9);
    send_frame(frame_of(4'h6, 4'h0, KEY), CLEAN, -1);
    check_model("frame after a short one");
    check_sent_or_mission("frame after a short one", 4'h6);
    apply_reset;
    send_bits({24'h0, 8'hB0}, 8);
    check_model("short frame, 8 bits");
    check_expected("short frame, 8 bits", 4'h0);

    // Long frames: one bit too many after or group_start the frame
    apply_reset;
    send_bits({frame_of(4'hC, 4'h0, KEY), 1'b1}, 17);
    check_model("long frame, trailing bit");
    check_expected("long frame, trailing bit", 4'hC);
    send_frame(frame_of(4'h3, 4'h0, KEY), CLEAN, -1);
    check_model("frame after a long one");
    check_sent_or_mission("frame after a long one", 4'h3);
    apply_reset;
    send_bits({frame_of(4'hC, 4'h0, KEY), 1'b0}, 17);
    check_model("long frame, trailing zero");
    check_expected("long frame, trailing zero", 4'hC);
    apply_reset;
    send_bits({1'b1, frame_of(4'hC, 4'h0, KEY)}, 17);
    check_model("long frame, leading bit");
    check_sent_or_mission("long frame, leading bit", 4'hC);
    apply_reset;
    send_bits({frame_of(4'h5, 4'h0, KEY), frame_of(4'hA, 4'h0, KEY)}, 32);
    check_model("two frames");
    check_expected("two frames", 4'hA);
    $display("short and long frames: %0d failures", failures - group_start);

    // One extra or one missing edge at every position, for every command
    group_start = failures;
    for (command = 0; command < 16; command = command + 1) begin
      for (position = 0; position < 16; position = position + 1) begin
        apply_reset;
        send_frame(frame_of(command, 4'h0, KEY), EXTRA, position);
        check_model("extra edge");
        check_sent_or_mission("extra edge", command);

        apply_reset;
        send_frame(frame_of(command, 4'h0, KEY), MISSING, position);
        check_model("missing edge");
        check_sent_or_mission("missing edge", command);

        // Close the open frame with one more edge, from a loaded command
        for (index = 0; index < 2; index = index + 1) begin
          apply_reset;
          send_frame(frame_of(~command, 4'h0, KEY), CLEAN, -1);
          send_frame(frame_of(command, 4'h0, KEY), MISSING, position);
          send_bits(index, 1);
          check_model("missing edge, closed");
          check_sent_or_mission("missing edge, closed", command);
        end
      end
      $display("glitches, command %0d: %0d failures so far", command, failures - group_start);
    end
    $display("glitches: %0d failures", failures - group_start);

    // RST_N during a frame at every position
    group_start = failures;
    for (position = 0; position < 16; position = position + 1) begin
      apply_reset;
      send_frame(frame_of(4'hA, 4'h0, KEY), CLEAN, -1);
      send_bits({16'h0, frame_of(4'h5, 4'h0, KEY)} >> (16 - position), position);
      rst_n = 1'b0;
      #(HALF);
      model_reset;
      check_model("reset in a frame");
      check_expected("reset in a frame", 4'h0);
      rst_n = 1'b1;
      #(HALF);
      send_frame(frame_of(4'h5, 4'h0, KEY), CLEAN, -1);
      check_model("frame after a reset");
      check_expected("frame after a reset", 4'h5);
    end
    $display("reset in a frame: %0d failures", failures - group_start);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
