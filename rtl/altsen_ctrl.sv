// altsen_ctrl: controller of the Altsen 16 x 16 SRAM macro (64 words of 4 bits).
//
// Input latches on A, D and WE, row and column decoders, the timing chain and the output drivers.
// No reset pin (R8): while CLK is low the input latches are transparent and every output is a
// function of CLK and the latched inputs, so every output is defined after the first CLK-low phase.
//
// Phases, all from CLK through kit cells instantiated by name below and kept through synthesis (R4):
//   c0  = the CLK pin itself. A sg13g2_buf_4 there cost 74 ps on every path (first tt run of
//         benches/ctrl_chain.sp, schematic), and CLK-to-WL had no room for it. The pin's load is
//         two nor2_2, one nand3_1 and one delay cell, about 16 fF, for a driver such as sg13g2_buf_8.
//   dA  = c0 through sg13g2_dlygate4sd1_1
//   dC  = dA through sg13g2_dlygate4sd3_1   (dC > dA at every corner: a series chain)
//   dB  = dC through sg13g2_dlygate4sd2_1
//   act = c0 | dC      rises with CLK, falls dC after CLK falls
//   PCHB  = act                    precharge (low) off right after CLK rises, on again last
//   latch gate = !act              A, D, WE latches close right after CLK rises, open last
//   wlen  = dA
//   WL[r] = wlen & (Al[5:2] == r)   (4-to-16 decode synthesised, then nand2 with wlen, inverter)
//   SE    = wlen & !WEl            read only
//   LAT   = c0 & dB & !WEl         rises after WL, falls first (with c0) when CLK falls
//   CS[c] = !act | (Al[1:0] == c)  all columns open during precharge; CSB = ~CS
//   CLMPB = act & WEl              clamps off while writing
//   WD[i] = wlen & WEl & !Dl[i]    (writes 0), WDB[i] = wlen & WEl & Dl[i] (writes 1)
// Order when CLK rises: latches close and act rises (c0), unselected CS fall, then WL, SE, WD/WDB
// (dA), then LAT (dB). Order when CLK falls: LAT (c0), then WL, SE, WD/WDB (dA), then PCHB falls and
// the latches open (dC).
//
// Only the decoders (Al to one-hot) and the inverters Dn, rd are left to synthesis; their inputs are stable
// while CLK is high. Every gate on a timed path is a named kit cell with (* keep *).
// Cell delays quoted beside the instances are read from the kit's Liberty tables (typical 1.20 V 25 C
// unless named) at 50 ps input slew and the load named: estimates, not simulation results.
// Simulated, benches/ctrl_chain.sp at tt (1.2 V, 25 C), schematic (this netlist on the kit cells'
// transistors, with the architecture's load estimates): dA at CLK + 0.14 ns, dC at + 0.54 ns, dB at
// + 0.73 ns; CLK to WL 0.37 ns, CLK to LAT 0.88 ns. doc/design-notes.md has the margins at the
// corners.

module altsen_ctrl (
    input  logic       CLK,
    input  logic [5:0] A,
    input  logic [3:0] D,
    input  logic       WE,
    output logic [15:0] WL,
    output logic [3:0] CS,
    output logic [3:0] CSB,
    output logic       PCHB,
    output logic       CLMPB,
    output logic       SE,
    output logic       LAT,
    output logic [3:0] WD,
    output logic [3:0] WDB
);

  // ---------------------------------------------------------------- timing chain
  logic dA, dB, dC;    // c0 is CLK
  logic lg;            // latch gate, high = transparent (= !act)
  logic actn, act;     // actn drives the column gates, act the PCHB and CLMPB drivers
  logic wlw, wls;      // wlen, buffered for the 16 wordline gates and for SE/WD/WDB

  // dA: the shortest kit delay cell, 0.14-0.16 ns (Liberty at 5 fF; slow 0.22-0.24, fast 0.10-0.11).
  // It gives LAT time to fall before WL at the CLK fall, and the unselected columns (and PCHB) time
  // to switch before WL and WD rise.
  (* keep *) sg13g2_dlygate4sd1_1 u_dA (.A(CLK), .X(dA));

  // dC: the longest kit delay cell after dA, 0.38-0.39 ns more (Liberty; slow 0.58-0.61, fast
  // 0.26-0.27), so that PCHB falls and the latches open well after WL, SE and WD have fallen, with
  // room for the decoder and the drivers. sd2_1 here (0.19-0.22 ns) would leave about 0.14 ns
  // between WL falling and the latch gate rising at tt (estimate: the Liberty difference taken off
  // the tt run of benches/ctrl_chain.sp), before the latch's own delay.
  (* keep *) sg13g2_dlygate4sd3_1 u_dC (.A(dA), .X(dC));

  // dB: dC plus 0.19-0.22 ns (Liberty), so that LAT rises about 0.5 ns after WL at tt: the
  // architecture's budget gives the sense amplifier 0.40 ns (tt) of wordline to separate SO/SOB.
  (* keep *) sg13g2_dlygate4sd2_1 u_dB (.A(dC), .X(dB));

  // act = c0 | dC, built as two nor2_2 (inverted) so that the latch gate and the column gates each
  // get one short stage after CLK (hold time, and CS closing before WL rises).
  (* keep *) sg13g2_nor2_2 u_lg   (.A(CLK), .B(dC), .Y(lg));    // 11 latch GATE pins, about 25 fF
  (* keep *) sg13g2_nor2_2 u_actn (.A(CLK), .B(dC), .Y(actn));  // 4 column nor2_2 + inv_2, about 29 fF
  (* keep *) sg13g2_inv_2  u_act  (.A(actn), .Y(act));          // PCHB buf_8 + CLMPB nand2_2, 14 fF

  // wlen = dA, buffered: 16 nand2 inputs (48 fF) and 9 gate inputs for SE, WD, WDB (27 fF).
  (* keep *) sg13g2_buf_8 u_wlw (.A(dA), .X(wlw));
  (* keep *) sg13g2_buf_4 u_wls (.A(dA), .X(wls));

  // ---------------------------------------------------------------- input latches
  // sg13g2_dlhq_1 is transparent while GATE is high; GATE = lg = !act.
  logic [5:0] Al;
  logic [3:0] Dl;
  logic       WEl;

  for (genvar i = 0; i < 6; i++) begin : g_la
    (* keep *) sg13g2_dlhq_1 u_l (.D(A[i]), .GATE(lg), .Q(Al[i]));
  end
  for (genvar i = 0; i < 4; i++) begin : g_ld
    (* keep *) sg13g2_dlhq_1 u_l (.D(D[i]), .GATE(lg), .Q(Dl[i]));
  end
  (* keep *) sg13g2_dlhq_1 u_lwe (.D(WE), .GATE(lg), .Q(WEl));

  // ---------------------------------------------------------------- decoders (synthesised)
  // Stable while CLK is high; they change only after the latches open, when wlen is low and act
  // holds every CS high.
  logic [15:0] row;          // one-hot: Al[5:2]
  logic [3:0] dec;           // one-hot: Al[1:0]
  logic [3:0] Dn;
  logic       rd;
  for (genvar r = 0; r < 16; r++) begin : g_row
    assign row[r] = (Al[5:2] == 4'(r));
  end
  for (genvar c = 0; c < 4; c++) begin : g_dec
    assign dec[c] = (Al[1:0] == 2'(c));
  end
  assign Dn = ~Dl;
  assign rd = ~WEl;

  // ---------------------------------------------------------------- wordlines
  // WL[r] = wlen & row[r]: nand2_1 (wlen on A, its faster input) into inv_4, which drives about
  // 30 fF (16 cells and wire). A nand3_1 here (wlen & two predecoded pairs) made the gate and
  // driver about 40 ps slower (tt, benches/ctrl_chain.sp, schematic).
  for (genvar r = 0; r < 16; r++) begin : g_wl
    logic wln;
    (* keep *) sg13g2_nand2_1 u_n (.A(wlw), .B(row[r]), .Y(wln));
    (* keep *) sg13g2_inv_4   u_d (.A(wln), .Y(WL[r]));
  end

  // ---------------------------------------------------------------- columns
  // csx = !(actn | dec[c]) = CSB; CS = inv_4(csx), CSB = buf_4(csx), each about 40 fF.
  for (genvar c = 0; c < 4; c++) begin : g_cs
    logic csx;
    (* keep *) sg13g2_nor2_2 u_n  (.A(actn), .B(dec[c]), .Y(csx));
    (* keep *) sg13g2_inv_4  u_cs (.A(csx), .Y(CS[c]));
    (* keep *) sg13g2_buf_4  u_cb (.A(csx), .X(CSB[c]));
  end

  // ---------------------------------------------------------------- precharge, clamps, sense
  // PCHB = act through buf_8 into about 150 fF.
  (* keep *) sg13g2_buf_8 u_pchb (.A(act), .X(PCHB));

  // CLMPB = act & WEl: nand2_2 into inv_8, about 100 fF.
  logic clmpn;
  (* keep *) sg13g2_nand2_2 u_clmpn (.A(act), .B(WEl), .Y(clmpn));
  (* keep *) sg13g2_inv_8   u_clmpb (.A(clmpn), .Y(CLMPB));

  // SE = wlen & !WEl: nand2_1 into inv_4, about 60 fF.
  logic sen;
  (* keep *) sg13g2_nand2_1 u_sen (.A(wls), .B(rd), .Y(sen));
  (* keep *) sg13g2_inv_4   u_se  (.A(sen), .Y(SE));

  // LAT = c0 & dB & !WEl: nand3_1 with CLK on A (fastest input, so LAT falls first) into inv_2,
  // about 20 fF.
  logic latn;
  (* keep *) sg13g2_nand3_1 u_latn (.A(CLK), .B(dB), .C(rd), .Y(latn));
  (* keep *) sg13g2_inv_2   u_lat  (.A(latn), .Y(LAT));

  // ---------------------------------------------------------------- write data
  // WD[i] = wlen & WEl & !Dl[i], WDB[i] = wlen & WEl & Dl[i]: nand3_1 into inv_2, about 10 fF each.
  for (genvar i = 0; i < 4; i++) begin : g_wd
    logic wdn, wdbn;
    (* keep *) sg13g2_nand3_1 u_n0 (.A(wls), .B(WEl), .C(Dn[i]), .Y(wdn));
    (* keep *) sg13g2_inv_2   u_d0 (.A(wdn), .Y(WD[i]));
    (* keep *) sg13g2_nand3_1 u_n1 (.A(wls), .B(WEl), .C(Dl[i]), .Y(wdbn));
    (* keep *) sg13g2_inv_2   u_d1 (.A(wdbn), .Y(WDB[i]));
  end

endmodule
