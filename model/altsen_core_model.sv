// Altsen array and sensing path, real-number model

`timescale 1ns/1ps

module altsen_core_model (
    input  logic [15:0] WL,
    input  logic [3:0]  CS,
    input  logic [3:0]  CSB,
    input  logic        PCHB,
    input  logic        CLMPB,
    input  logic        SE,
    input  logic        LAT,
    input  logic [3:0]  WD,
    input  logic [3:0]  WDB,
    output logic [3:0]  Q
);
  import altsen_params::*;

  // cell (r, column) at r * 16 + column, column = 4 * bit + c
  logic bitcell [0:255];

  // each read gets a number; a decision counts only for the read still open
  int   read_id;
  logic stored [0:3];
  real  t_sense [0:3];
  bit   reversed [0:3];
  int   decision_id [0:3];
  logic decided_value [0:3];
  bit   decided [0:3];
  real  t_decided [0:3];

  // one wordline high, or none
  function automatic int open_row();
    int count = 0, row = -1;
    for (int r = 0; r < 16; r++)
      if (WL[r] !== 1'b0) begin
        count++;
        row = (WL[r] === 1'b1) ? r : -2;
      end
    return (count == 1) ? row : (count == 0 ? -1 : -2);
  endfunction

  // one column of each group open (CS high, CSB low), the others closed
  function automatic int open_column();
    int count = 0, column = -1;
    for (int c = 0; c < 4; c++) begin
      if (CS[c] === 1'b1 && CSB[c] === 1'b0) begin
        count++;
        column = c;
      end else if (!(CS[c] === 1'b0 && CSB[c] === 1'b1))
        return -2;
    end
    return (count == 1) ? column : -2;
  endfunction

  // Time from the start of sensing until the restore decides. Its first stage has no
  // regeneration, so B moves at a rate set by SO - SOB and the restore decides once the integral
  //   w(t) = v_s * (t - tau * (1 - exp(-t / tau))),  v_s = r_t * (i_cell - i_offset),
  // reaches w_need (on transistors the time to decide moved 12% at ss_cold for a 22% smaller
  // signal, while SO - SOB at that time moved with it). The offset is applied against the
  // signal, and a signal that the offset reverses resolves the wrong way.
  function automatic real signal_current();
    return i_cell * (1.0 - n_sigma * offset_sigma);
  endfunction

  function automatic real sense_time();
    real v_settled, low, high, middle;
    v_settled = r_t * (signal_current() < 0.0 ? -signal_current() : signal_current());
    if (v_settled <= 0.0) return -1.0;

    // bisect w(t) = w_need, which rises with t and lies below w_need / v_settled + tau
    low = 0.0;
    high = w_need / v_settled + tau;
    repeat (60) begin
      middle = (low + high) / 2.0;
      if (v_settled * (middle - tau * (1.0 - $exp(-middle / tau))) < w_need) low = middle;
      else high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  function automatic real latch_delay(logic value, real since_decision);
    real through_latch, through_restore;
    through_latch = (value === 1'b1) ? t_lat_q_rise : t_lat_q_fall;
    through_restore = ((value === 1'b1) ? t_out_rise : t_out_fall) - since_decision;
    return (through_restore > through_latch) ? through_restore : through_latch;
  endfunction

  // writes: the driver pulls one data line low through the open column with the clamps off
  always @* begin
    int row, column;
    row = open_row();
    column = open_column();
    for (int i = 0; i < 4; i++)
      if ((WD[i] !== 1'b0 || WDB[i] !== 1'b0) && row != -1) begin
        if (row >= 0 && column >= 0 && CLMPB === 1'b1 && PCHB === 1'b1
            && WD[i] !== WDB[i] && WD[i] !== 1'bx && WDB[i] !== 1'bx)
          bitcell[row * 16 + 4 * i + column] = WDB[i];
        else
          // a write with two rows or columns open, or a driver fighting the clamps, is lost
          for (int r = 0; r < 16; r++)
            for (int c = 0; c < 4; c++)
              if (WL[r] !== 1'b0 && CS[c] !== 1'b0) bitcell[r * 16 + 4 * i + c] = 1'bx;
      end
  end

  // reads: sensing starts when the later of WL and SE rises on a precharged, clamped path
  wire reading = SE === 1'b1 && CLMPB === 1'b0 && PCHB === 1'b1 && |WL;

  always @(posedge reading) begin
    int row, column;
    row = open_row();
    column = open_column();
    read_id++;
    for (int i = 0; i < 4; i++) begin
      decided[i] = 0;
      stored[i] = (row >= 0 && column >= 0) ? bitcell[row * 16 + 4 * i + column] : 1'bx;
      reversed[i] = signal_current() < 0.0;
      t_sense[i] = sense_time();
      if (t_sense[i] >= 0.0 && stored[i] !== 1'bx)
        decision_id[i] <= #(t_sense[i]) read_id;
    end
  end

  // the restore decides; the latch passes it now, or when it opens
  for (genvar i = 0; i < 4; i++) begin : g_bit
    always @(decision_id[i]) if (decision_id[i] == read_id && reading) begin
      decided_value[i] = reversed[i] ? ~stored[i] : stored[i];
      decided[i] = 1;
      t_decided[i] = $realtime;
      if (LAT === 1'b1)
        Q[i] <= #(decided_value[i] === 1'b1 ? t_out_rise : t_out_fall) decided_value[i];
    end
  end

  // Q moves once the decision has passed B1 and the latch is open, whichever is later
  always @(posedge LAT)
    for (int i = 0; i < 4; i++)
      if (decided[i])
        Q[i] <= #(latch_delay(decided_value[i], $realtime - t_decided[i])) decided_value[i];

  // A latch that closes before the restore has decided holds an unknown.
  always @(negedge LAT)
    for (int i = 0; i < 4; i++)
      if (reading && !decided[i]) Q[i] <= 1'bx;

  // a read ends when SE or WL falls
  always @(negedge reading) begin
    read_id++;
    for (int i = 0; i < 4; i++) decided[i] = 0;
  end

  initial begin
    read_id = 0;
    for (int i = 0; i < 4; i++) begin
      decided[i] = 0;
      decided_value[i] = 1'bx;
      decision_id[i] = 0;
    end
    Q = 'x;
    for (int k = 0; k < 256; k++) bitcell[k] = 1'bx;
  end

endmodule
