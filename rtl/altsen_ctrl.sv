// Altsen controller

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
  logic dCl;           // dC for the latch gates
  logic lgr, lgc, lgd; // latch gates (row address, column address and WE, data), high = transparent
  logic actn, act;     // actn feeds act, act the PCHB and CLMPB drivers
  logic wlenb;         // !wlen for the wordline and write-data NOR gates

  // dA: the shortest kit delay cell, 0.14-0.16 ns (Liberty at 5 fF; slow 0.22-0.24, fast 0.10-0.11).
  // It gives LAT time to fall before WL at the CLK fall.
  (* keep *) sg13g2_dlygate4sd1_1 u_dA (.A(CLK), .X(dA));

  // dC: 0.38-0.39 ns after dA (Liberty; slow 0.58-0.61, fast 0.26-0.27), so that PCHB falls and
  // the latches open well after WL, SE and WD have fallen.
  (* keep *) sg13g2_dlygate4sd3_1 u_dC (.A(dA), .X(dC));

  // dB: dC plus 0.19-0.22 ns (Liberty), so that LAT rises about 0.5 ns after WL at tt.
  (* keep *) sg13g2_dlygate4sd2_1 u_dB (.A(dC), .X(dB));

  // act = c0 | dC. The latch gates are !act in three nor2_2 of at most four latches each, with
  // CLK on B (the device next to the output), so that the latches close in time after a slow CLK
  // edge. One nor2_2 for all eleven, with CLK on A, missed the 0.1 ns hold with a 0.2 ns edge at
  // slow. Their dC comes through a buf_1, so that dC, and with it dB, LAT and PCHB, keeps its load.
  (* keep *) sg13g2_buf_1  u_dCl  (.A(dC), .X(dCl));
  (* keep *) sg13g2_nor2_2 u_lgr  (.A(dCl), .B(CLK), .Y(lgr));
  (* keep *) sg13g2_nor2_2 u_lgc  (.A(dCl), .B(CLK), .Y(lgc));
  (* keep *) sg13g2_nor2_2 u_lgd  (.A(dCl), .B(CLK), .Y(lgd));
  (* keep *) sg13g2_nor2_1 u_actn (.A(CLK), .B(dC), .Y(actn));
  (* keep *) sg13g2_inv_1  u_act  (.A(actn), .Y(act));

  // wlen, inverted, for the 16 wordline gates, the 8 write-data gates and SE
  (* keep *) sg13g2_inv_8 u_wlenb (.A(dA), .Y(wlenb));

  // ---------------------------------------------------------------- input latches
  // sg13g2_dlhq_1 is transparent while GATE is high, and GATE = !act.
  logic [5:0] Al;
  logic [3:0] Dl;
  logic       WEl;

  // Gate the column bits (A[1:0]) with lgc and the row bits with lgr
  logic [5:0] lga;
  assign lga = {{4{lgr}}, {2{lgc}}};
  for (genvar i = 0; i < 6; i++) begin : g_la
    (* keep *) sg13g2_dlhq_1 u_l (.D(A[i]), .GATE(lga[i]), .Q(Al[i]));
  end
  for (genvar i = 0; i < 4; i++) begin : g_ld
    (* keep *) sg13g2_dlhq_1 u_l (.D(D[i]), .GATE(lgd), .Q(Dl[i]));
  end
  (* keep *) sg13g2_dlhq_1 u_lwe (.D(WE), .GATE(lgc), .Q(WEl));

  // ---------------------------------------------------------------- row predecoder
  // Two one-hot predecoders of two bits each, then one nand2_1 a row. Each latched bit drives
  // four size-1 gates and each predecoded line four nand2_1 inputs, so the flow needs no fanout
  // buffers. With a synthesised 4-to-16 decoder the flow put nine buffers on the latched row
  // bits, which drew 120 nA in standby at ff_hot.
  logic [3:0] pa;            // one-hot: Al[3:2]
  logic [3:0] pb;            // one-hot: Al[5:4]
  logic [15:0] rowb;         // one-cold: Al[5:2]
  (* keep *) sg13g2_nor2_1  u_pa0 (.A(Al[2]), .B(Al[3]), .Y(pa[0]));
  (* keep *) sg13g2_nor2b_1 u_pa1 (.A(Al[3]), .B_N(Al[2]), .Y(pa[1]));
  (* keep *) sg13g2_nor2b_1 u_pa2 (.A(Al[2]), .B_N(Al[3]), .Y(pa[2]));
  (* keep *) sg13g2_and2_1  u_pa3 (.A(Al[2]), .B(Al[3]), .X(pa[3]));
  (* keep *) sg13g2_nor2_1  u_pb0 (.A(Al[4]), .B(Al[5]), .Y(pb[0]));
  (* keep *) sg13g2_nor2b_1 u_pb1 (.A(Al[5]), .B_N(Al[4]), .Y(pb[1]));
  (* keep *) sg13g2_nor2b_1 u_pb2 (.A(Al[4]), .B_N(Al[5]), .Y(pb[2]));
  (* keep *) sg13g2_and2_1  u_pb3 (.A(Al[4]), .B(Al[5]), .X(pb[3]));
  for (genvar r = 0; r < 16; r++) begin : g_row
    (* keep *) sg13g2_nand2_1 u_r (.A(pa[r % 4]), .B(pb[r / 4]), .Y(rowb[r]));
  end

  // ---------------------------------------------------------------- column decoder (synthesised)
  // It follows the latches, so it settles while CLK is low and holds while CLK is high.
  logic [3:0] dec;           // one-hot: Al[1:0]
  logic [3:0] Dn;
  logic       rd;
  for (genvar c = 0; c < 4; c++) begin : g_dec
    assign dec[c] = (Al[1:0] == 2'(c));
  end
  assign Dn = ~Dl;
  assign rd = ~WEl;

  // ---------------------------------------------------------------- wordlines
  // WL[r] = !(wlenb | rowb[r]) in one nor2_2, wlenb on B (the device next to the output).
  // A NOR keeps two off PMOS in series on 15 of the 16 rows in standby (stack leakage).
  for (genvar r = 0; r < 16; r++) begin : g_wl
    (* keep *) sg13g2_nor2_2 u_d (.A(rowb[r]), .B(wlenb), .Y(WL[r]));
  end

  // ---------------------------------------------------------------- columns
  // CS follows the latched address, not CLK: the unselected columns close as soon as the address
  // settles while CLK is low, long before WL and WD rise. The selected column stays open through
  // the precharge, so the data lines are precharged through it.
  // CSB drives 8 mux PMOS of 32/0.13 (about 300 fF with wire), CS 8 NMOS of 2.0/0.13 (about 35 fF).
  // An address that arrives 0.5 ns before CLK must still close its old column before WL rises,
  // so CSB keeps an inv_8 (an inv_4 left 0.26 ns at tt against 0.46 ns). CS needs only an inv_1.
  for (genvar c = 0; c < 4; c++) begin : g_cs
    logic decb;
    (* keep *) sg13g2_inv_1 u_db (.A(dec[c]), .Y(decb));
    (* keep *) sg13g2_inv_1 u_cs (.A(decb), .Y(CS[c]));
    (* keep *) sg13g2_inv_8 u_cb (.A(dec[c]), .Y(CSB[c]));
  end

  // ---------------------------------------------------------------- precharge, clamps, sense
  // PCHB = act through buf_4 into about 120 fF (16 columns of 2.5 um of precharge PMOS, the four
  // csa switches of 12 um, and wire)
  (* keep *) sg13g2_buf_4 u_pchb (.A(act), .X(PCHB));

  // CLMPB = act & WEl: nand2_1 into inv_2, about 120 fF. It rises only in writes, which have the
  // whole high phase, so the driver is sized for standby leakage (an inv_4 drew 18 nA more at
  // ff_hot with CLMPB low).
  logic clmpn;
  (* keep *) sg13g2_nand2_1 u_clmpn (.A(act), .B(WEl), .Y(clmpn));
  (* keep *) sg13g2_inv_2   u_clmpb (.A(clmpn), .Y(CLMPB));

  // SE = wlen & !WEl into about 130 fF (four csa enables with their Miller charge, the restores'
  // SE inverters, tails and equalisers, and wire): nor2_2 into buf_8, whose own first stage
  // gives the output stage a sharp edge. A buf_16 rose faster but drew 164 nA in standby at
  // ff_hot, twice the buf_8's, and the read does not need its edge.
  logic sea;
  (* keep *) sg13g2_nor2_2 u_sea (.A(WEl), .B(wlenb), .Y(sea));
  (* keep *) sg13g2_buf_8  u_se  (.A(sea), .X(SE));

  // LAT = c0 & dB & !WEl: nand3_1 with CLK on A (fastest input, so LAT falls first) into inv_2,
  // about 20 fF.
  logic latn;
  (* keep *) sg13g2_nand3_1 u_latn (.A(CLK), .B(dB), .C(rd), .Y(latn));
  (* keep *) sg13g2_inv_2   u_lat  (.A(latn), .Y(LAT));

  // ---------------------------------------------------------------- write data
  // WD[i] = !(rd | Dl[i] | wlenb), WDB[i] = !(rd | Dn[i] | wlenb): one nor3_1 each into about
  // 20 fF (the write driver's two stacked 4 um gates and wire), three off PMOS in series in standby.
  for (genvar i = 0; i < 4; i++) begin : g_wd
    (* keep *) sg13g2_nor3_1 u_d0 (.A(rd), .B(Dl[i]), .C(wlenb), .Y(WD[i]));
    (* keep *) sg13g2_nor3_1 u_d1 (.A(rd), .B(Dn[i]), .C(wlenb), .Y(WDB[i]));
  end

endmodule
