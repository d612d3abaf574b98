// Altsen controller testbench

`timescale 1ns/1ps

module ctrl_tb;
  import altsen_params::*;

  localparam real PERIOD = 8.0;
  localparam real SETUP = 0.5;
  localparam real HOLD = 0.1;
  localparam real SAMPLE = 0.01;
  localparam int  REPORT_LIMIT = 20;

  // every bench of the macro starts with CLK low
  logic       CLK = 1'b0;
  logic [5:0] A = '0;
  logic [3:0] D = '0;
  logic       WE = 1'b0;

  wire [15:0] WL;
  wire [3:0]  CS, CSB, WD, WDB, Q;
  wire        PCHB, CLMPB, SE, LAT;

  altsen_ctrl dut (
    .CLK, .A, .D, .WE, .WL, .CS, .CSB, .PCHB, .CLMPB, .SE, .LAT, .WD, .WDB
  );

  altsen_core_model core (
    .WL, .CS, .CSB, .PCHB, .CLMPB, .SE, .LAT, .WD, .WDB, .Q
  );

  // annotate every kit cell with its delays
  initial begin
`include "annotate.vh"
  end

  // operation in progress, taken at each CLK rise, and the words written so far
  logic       op_write = 1'b0;
  logic [5:0] op_address = '0;
  logic [3:0] memory [0:63];

  int  read_failures = 0;
  int  protocol_failures = 0;
  int  reset_unknowns = 0;
  int  reads = 0;
  int  writes = 0;
  int  reports = 0;
  bit  armed = 0;

  task automatic protocol(input string what);
    protocol_failures++;
    if (reports++ < REPORT_LIMIT)
      $display("ctrl_tb: %0.3f ns: %s (WL %h, PCHB %b, SE %b, LAT %b, WD %b, WDB %b, CS %b, CSB %b)",
               $realtime, what, WL, PCHB, SE, LAT, WD, WDB, CS, CSB);
  endtask

  function automatic int ones(input logic [15:0] bits);
    ones = 0;
    for (int i = 0; i < 16; i++) if (bits[i] === 1'b1) ones++;
  endfunction

  function automatic int unknowns(input logic [35:0] bits);
    unknowns = 0;
    for (int i = 0; i < 36; i++) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) unknowns++;
  endfunction

  wire [35:0] outputs = {WL, CS, CSB, PCHB, CLMPB, SE, LAT, WD, WDB};

  // reset test: the outputs at the end of the first CLK-low phase
  initial begin
    #(PERIOD / 2 - SAMPLE);
    reset_unknowns = unknowns(outputs);
    if (reset_unknowns > 0)
      $display("ctrl_tb: %0d outputs unknown after the first CLK-low phase: %b", reset_unknowns, outputs);
    #(SAMPLE);
    armed = 1;
  end

  // monitors on the controller's outputs; an output counts once each time it becomes X or Z
  logic [35:0] unknown_before = '0;
  always @(outputs or armed)
    if (armed && (^outputs === 1'bx || unknown_before != '0))
      for (int i = 0; i < 36; i++) begin
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown_before[i]) protocol("output X or Z");
        unknown_before[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
      end

  always @(WL or PCHB)
    if (armed) begin
      if (PCHB === 1'b0 && ones(WL) > 0) protocol("WL high while PCHB is low");
      if (ones(WL) > 1) protocol("two wordlines high");
    end

  always @(SE or op_write)
    if (armed && SE === 1'b1 && op_write) protocol("SE high during a write");

  always @(WD or WDB or op_write)
    if (armed && !op_write && ones({8'b0, WD, WDB}) > 0)
      protocol("WD or WDB high during a read");

  // the chain's latest edges, from the CLK edge before them
  real t_rise = 0.0, t_fall = 0.0;
  real clk_to_wl = 0.0, clk_to_se = 0.0, clk_to_lat = 0.0;
  real fall_to_lat = 0.0, fall_to_wl = 0.0, fall_to_pchb = 0.0;

  always @(posedge CLK) t_rise = $realtime;
  always @(negedge CLK) t_fall = $realtime;
  always @(posedge SE) if (armed && $realtime - t_rise > clk_to_se) clk_to_se = $realtime - t_rise;
  always @(posedge LAT) if (armed && $realtime - t_rise > clk_to_lat) clk_to_lat = $realtime - t_rise;
  always @(negedge LAT) if (armed && $realtime - t_fall > fall_to_lat) fall_to_lat = $realtime - t_fall;
  always @(negedge PCHB)
    if (armed && $realtime - t_fall > fall_to_pchb) fall_to_pchb = $realtime - t_fall;

  logic [15:0] wl_before = '0;
  always @(WL) begin
    for (int r = 0; r < 16; r++) begin
      if (armed && wl_before[r] === 1'b1 && WL[r] === 1'b0) begin
        if (LAT === 1'b1) protocol("LAT high while a WL falls");
        if ($realtime - t_fall > fall_to_wl) fall_to_wl = $realtime - t_fall;
      end
      if (armed && wl_before[r] === 1'b0 && WL[r] === 1'b1) begin
        for (int c = 0; c < 4; c++)
          if (!(CS[c] === 1'b1 && CSB[c] === 1'b0) && !(CS[c] === 1'b0 && CSB[c] === 1'b1))
            protocol("CS and CSB not complementary at a WL rise");
        if ($realtime - t_rise > clk_to_wl) clk_to_wl = $realtime - t_rise;
      end
    end
    wl_before = WL;
  end

  // Q is taken just before the next CLK rise, where the next stage samples it
  always @(posedge CLK) begin : check_read
    logic       is_read;
    logic [5:0] address;
    logic [3:0] expected;
    is_read = !op_write;
    address = op_address;
    expected = memory[op_address];
    #(PERIOD - SAMPLE);
    if (is_read)
      for (int i = 0; i < 4; i++)
        if (Q[i] !== expected[i]) begin
          read_failures++;
          if (reports++ < REPORT_LIMIT)
            $display("ctrl_tb: %0.3f ns: word %0d bit %0d read %b, expected %b",
                     $realtime, address, i, Q[i], expected[i]);
        end
  end

  // One cycle from the falling edge. Windowed inputs arrive SETUP before the rise and are
  // replaced by their complements HOLD after it; the others change at the falling edge.
  task automatic cycle(input logic [5:0] address, input logic [3:0] data, input logic write,
                       input bit windowed);
    if (windowed) begin
      #(PERIOD / 2 - SETUP);
      A = address;
      D = data;
      WE = write;
      #(SETUP);
    end else begin
      A = address;
      D = data;
      WE = write;
      #(PERIOD / 2);
    end
    op_write = write;
    op_address = address;
    if (write) begin
      memory[address] = data;
      writes++;
    end else
      reads++;
    CLK = 1'b1;
    if (windowed) begin
      #(HOLD);
      A = ~address;
      D = ~data;
      WE = ~write;
      #(PERIOD / 2 - HOLD);
    end else
      #(PERIOD / 2);
    CLK = 1'b0;
  endtask

  function automatic logic [3:0] checkerboard(input int word);
    for (int i = 0; i < 4; i++) checkerboard[i] = (word / 4 + 4 * i + word % 4) % 2;
  endfunction

  task automatic checkerboard_pass(input bit inverse, input bit windowed);
    logic [3:0] flip;
    flip = inverse ? 4'hf : 4'h0;
    for (int w = 0; w < 64; w++) cycle(6'(w), checkerboard(w) ^ flip, 1'b1, windowed);
    for (int w = 0; w < 64; w++) cycle(6'(w), 4'h0, 1'b0, windowed);
  endtask

  // address 0, the walking ones, 63 and the walking zeros
  task automatic walking_address();
    int words [0:13];
    logic [3:0] value;
    words[0] = 0;
    words[7] = 63;
    for (int k = 0; k < 6; k++) begin
      words[1 + k] = 1 << k;
      words[8 + k] = 63 ^ (1 << k);
    end
    for (int k = 0; k < 14; k++) begin
      value = (k % 2 == 0) ? 4'b0110 : 4'b1001;
      cycle(6'(words[k]), value, 1'b1, 1'b0);
      for (int w = 0; w < 64; w++)
        if (w != words[k]) cycle(6'(w), ~value, 1'b1, 1'b0);
      cycle(6'(words[k]), 4'h0, 1'b0, 1'b0);
      for (int w = 0; w < 64; w++)
        if (w != words[k]) cycle(6'(w), 4'h0, 1'b0, 1'b0);
    end
  endtask

  // March C-: up (w0); up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0); up (r0)
  task automatic march_c_minus(input bit windowed);
    for (int w = 0; w < 64; w++) cycle(6'(w), 4'h0, 1'b1, windowed);
    for (int w = 0; w < 64; w++) begin
      cycle(6'(w), 4'h0, 1'b0, windowed);
      cycle(6'(w), 4'hf, 1'b1, windowed);
    end
    for (int w = 0; w < 64; w++) begin
      cycle(6'(w), 4'h0, 1'b0, windowed);
      cycle(6'(w), 4'h0, 1'b1, windowed);
    end
    for (int w = 63; w >= 0; w--) begin
      cycle(6'(w), 4'h0, 1'b0, windowed);
      cycle(6'(w), 4'hf, 1'b1, windowed);
    end
    for (int w = 63; w >= 0; w--) begin
      cycle(6'(w), 4'h0, 1'b0, windowed);
      cycle(6'(w), 4'h0, 1'b1, windowed);
    end
    for (int w = 0; w < 64; w++) cycle(6'(w), 4'h0, 1'b0, windowed);
  endtask

  initial begin
    string params;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "ctrl_tb: give +params=FILE");
    load(params);
    for (int w = 0; w < 64; w++) memory[w] = 'x;

    $display("ctrl_tb: checkerboard, inputs changed at the falling edge");
    checkerboard_pass(1'b0, 1'b0);
    $display("ctrl_tb: inverse checkerboard, inputs held only from %0.1f ns before to %0.1f ns after the rise",
             SETUP, HOLD);
    checkerboard_pass(1'b1, 1'b1);
    $display("ctrl_tb: walking-address words");
    walking_address();
    $display("ctrl_tb: March C-, inputs held only around the rise");
    march_c_minus(1'b1);

    // let the last read be taken
    #(PERIOD / 2);
    $display("count reads %0d", reads);
    $display("count writes %0d", writes);
    $display("count read_failures %0d", read_failures);
    $display("count protocol_failures %0d", protocol_failures);
    $display("count failures %0d", read_failures + protocol_failures);
    $display("count reset_unknowns %0d", reset_unknowns);
    $display("time clk_to_wl_ns %0.4f", clk_to_wl);
    $display("time clk_to_se_ns %0.4f", clk_to_se);
    $display("time clk_to_lat_ns %0.4f", clk_to_lat);
    $display("time fall_to_lat_ns %0.4f", fall_to_lat);
    $display("time fall_to_wl_ns %0.4f", fall_to_wl);
    $display("time fall_to_pchb_ns %0.4f", fall_to_pchb);
    $finish;
  end

endmodule
