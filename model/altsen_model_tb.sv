// Altsen model testbench

`timescale 1ns/1ps

module altsen_model_tb;
  import altsen_params::*;

  localparam real PERIOD = 8.0;

  logic       CLK = 0;
  logic [5:0] A = '0;
  logic [3:0] D = '0;
  logic       WE = 0;
  wire  [3:0] Q;

  altsen_model dut (.CLK, .A, .D, .WE, .Q);

  int   errors = 0;
  int   reads = 0;
  real  access_worst = 0.0;
  real  edge_time;
  logic [3:0] q_before;

  // time of every Q change after the last CLK rise
  always @(Q) if (reads > 0 && $realtime - edge_time > access_worst && $realtime > edge_time)
    access_worst = $realtime - edge_time;

  // inputs change at the falling edge, so they are stable over the next rising edge
  task automatic cycle(input logic [5:0] address, input logic [3:0] data, input logic write);
    A = address;
    D = data;
    WE = write;
    #(PERIOD / 2) CLK = 1;
    edge_time = $realtime;
    #(PERIOD / 2) CLK = 0;
  endtask

  task automatic write_word(input int word, input logic [3:0] value);
    cycle(6'(word), value, 1);
  endtask

  // Q is taken just before the next rising edge, where the next stage samples it
  task automatic read_word(input int word, input logic [3:0] expected);
    reads++;
    cycle(6'(word), 4'b0000, 0);
    #(PERIOD / 2 - 0.01);
    for (int i = 0; i < 4; i++)
      if (Q[i] !== expected[i]) begin
        errors++;
        if (errors <= 20)
          $display("altsen_model_tb: word %0d bit %0d read %b, expected %b", word, i, Q[i], expected[i]);
      end
    #0.01;
  endtask

  // checkerboard: cell (r, column) holds (r + column) mod 2; bit i sits in column 4i + c
  function automatic logic [3:0] checkerboard(input int word);
    for (int i = 0; i < 4; i++) checkerboard[i] = (word / 4 + 4 * i + word % 4) % 2;
  endfunction

  task automatic inverse_checkerboard();
    $display("altsen_model_tb: inverse checkerboard, 64 writes and 64 reads");
    for (int w = 0; w < 64; w++) write_word(w, ~checkerboard(w));
    for (int w = 0; w < 64; w++) read_word(w, ~checkerboard(w));
  endtask

  // March C-: up-or-down (w0); up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0); up-or-down (r0)
  task automatic march_c_minus();
    $display("altsen_model_tb: March C-, 64 words");
    for (int w = 0; w < 64; w++) write_word(w, 4'h0);
    for (int w = 0; w < 64; w++) begin read_word(w, 4'h0); write_word(w, 4'hf); end
    for (int w = 0; w < 64; w++) begin read_word(w, 4'hf); write_word(w, 4'h0); end
    for (int w = 63; w >= 0; w--) begin read_word(w, 4'h0); write_word(w, 4'hf); end
    for (int w = 63; w >= 0; w--) begin read_word(w, 4'hf); write_word(w, 4'h0); end
    for (int w = 0; w < 64; w++) read_word(w, 4'h0);
  endtask

  // the reads of the transistor access bench: one word after the other, each bit both ways
  task automatic access_reads();
    $display("altsen_model_tb: access reads");
    write_word(20, 4'b0101);
    write_word(21, 4'b1010);
    for (int k = 0; k < 4; k++) begin
      read_word(20, 4'b0101);
      read_word(21, 4'b1010);
    end
  endtask

  initial begin
    string params, run;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "altsen_model_tb: give +params=FILE");
    if (!$value$plusargs("run=%s", run)) run = "patterns";
    load(params);

    #(PERIOD / 2);
    if (run == "patterns") begin
      inverse_checkerboard();
      march_c_minus();
      $display("reads = %0d", reads);
      $display("pattern_errors = %0d", errors);
    end else if (run == "access") begin
      access_reads();
      $display("reads = %0d", reads);
      $display("read_errors = %0d", errors);
      $display("access_ns = %.4f", access_worst);
    end else
      $fatal(1, "altsen_model_tb: unknown run %s", run);
    $finish;
  end

endmodule
