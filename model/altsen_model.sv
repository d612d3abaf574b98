// Altsen real-number model

`timescale 1ns/1ps

module altsen_model (
    input  logic       CLK,
    input  logic [5:0] A,
    input  logic [3:0] D,
    input  logic       WE,
    output logic [3:0] Q
);
  import altsen_params::*;

  logic [15:0] WL;
  logic [3:0]  CS, CSB, WD, WDB;
  logic        PCHB, CLMPB, SE, LAT;

  // input latches, transparent from PCHB's fall until CLK rises
  logic       open_latches;
  logic [5:0] address;
  logic [3:0] data;
  logic       write;

  always @* if (open_latches) begin
    address = A;
    data = D;
    write = WE;
  end

  // columns follow the latched address
  always @* for (int c = 0; c < 4; c++) begin
    CS[c] = (address[1:0] == c);
    CSB[c] = ~CS[c];
  end

  // Read access is the sum of these terms (sense_time in the core):
  //   the later of CLK to WL and CLK to SE  +  sensing until the restore has w_need  +  t_out,
  // or, when the restore decides before LAT opens, CLK to LAT  +  t_lat_q.
  always @(posedge CLK) begin
    open_latches <= 0;
    PCHB <= 1;
    CLMPB <= write;
    WL[address[5:2]] <= #(t_clk_wl) 1;
    if (write) begin
      WD <= #(t_clk_wl) ~data;
      WDB <= #(t_clk_wl) data;
    end else begin
      SE <= #(t_clk_se) 1;
      LAT <= #(t_clk_lat) 1;
    end
  end

  always @(negedge CLK) begin
    LAT <= #(t_clk_lat_fall) 0;
    WL <= #(t_clk_wl_fall) '0;
    SE <= #(t_clk_wl_fall) 0;
    WD <= #(t_clk_wl_fall) '0;
    WDB <= #(t_clk_wl_fall) '0;
    PCHB <= #(t_clk_pchb_fall) 0;
    CLMPB <= #(t_clk_pchb_fall) 0;
    open_latches <= #(t_clk_pchb_fall) 1;
  end

  // every bench starts with CLK low, precharging
  initial begin
    open_latches = 1;
    PCHB = 0;
    CLMPB = 0;
    WL = '0;
    SE = 0;
    LAT = 0;
    WD = '0;
    WDB = '0;
  end

  altsen_core_model core (
    .WL, .CS, .CSB, .PCHB, .CLMPB, .SE, .LAT, .WD, .WDB, .Q
  );

endmodule
