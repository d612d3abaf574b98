// Altsen controller stand-in for the testbench's tests

`timescale 1ns/1ps

module altsen_ctrl (
    input  logic        CLK,
    input  logic [5:0]  A,
    input  logic [3:0]  D,
    input  logic        WE,
    output logic [15:0] WL,
    output logic [3:0]  CS,
    output logic [3:0]  CSB,
    output logic        PCHB,
    output logic        CLMPB,
    output logic        SE,
    output logic        LAT,
    output logic [3:0]  WD,
    output logic [3:0]  WDB
);

  // +slip=NAME plants one known slip: se_in_write, late_lat, two_rows, x_reset, early_pchb,
  // csb_stuck
  bit se_in_write, late_lat, two_rows, x_reset, early_pchb, csb_stuck;
  initial begin
    string slip;
    if (!$value$plusargs("slip=%s", slip)) slip = "none";
    se_in_write = slip == "se_in_write";
    late_lat = slip == "late_lat";
    two_rows = slip == "two_rows";
    x_reset = slip == "x_reset";
    early_pchb = slip == "early_pchb";
    csb_stuck = slip == "csb_stuck";
  end

  logic       open_latches;
  logic [5:0] address;
  logic [3:0] data;
  logic       write;

  always @* if (open_latches) begin
    address = A;
    data = D;
    write = WE;
  end

  always @(address) for (int c = 0; c < 4; c++) begin
    CS[c] = (address[1:0] == c);
    CSB[c] = (address[1:0] != c) && !(csb_stuck && c == 3);
  end

  always @(posedge CLK) begin
    open_latches <= 0;
    PCHB <= 1;
    CLMPB <= write;
    WL[address[5:2]] <= #0.4 1;
    if (write) begin
      WD <= #0.4 ~data;
      WDB <= #0.4 data;
      if (se_in_write) SE <= #0.5 1;
    end else begin
      SE <= #0.5 1;
      LAT <= #1.0 1;
      if (two_rows) WL[address[5:2] ^ 4'd1] <= #0.4 1;
    end
  end

  always @(negedge CLK) begin
    LAT <= #(late_lat ? 0.6 : 0.1) 0;
    WL <= #0.4 '0;
    SE <= #0.4 0;
    WD <= #0.4 '0;
    WDB <= #0.4 '0;
    PCHB <= #(early_pchb ? 0.3 : 0.9) 0;
    CLMPB <= #0.9 0;
    open_latches <= #0.9 1;
  end

  // set every output for the first CLK-low phase, except WD and WDB under x_reset
  initial begin
    #0.5;
    open_latches = 1;
    PCHB = 0;
    CLMPB = 0;
    WL = '0;
    SE = 0;
    LAT = 0;
    if (!x_reset) begin
      WD = '0;
      WDB = '0;
    end
  end

endmodule
