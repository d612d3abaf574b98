/* Hand-written test netlist for flow/ctrl_spice.py, in the form that Yosys writes
   (write_verilog -noattr -noexpr): a nand2 with buffered outputs, a bus port and a tie cell.
   Pins are listed out of the kit's order on purpose. */

module tiny(A, B, Y, Z);
  input A;
  wire A;
  input B;
  wire B;
  output Y;
  wire Y;
  output [1:0] Z;
  wire [1:0] Z;
  wire n1;
  wire \g[0].n2 ;
  sg13g2_nand2_1 u1 (
    .B(B),
    .Y(n1),
    .A(A)
  );
  sg13g2_inv_1 u2 (
    .Y(Y),
    .A(n1)
  );
  sg13g2_buf_1 \g[0].u3  (
    .X(\g[0].n2 ),
    .A(n1)
  );
  sg13g2_inv_1 u4 (.A(\g[0].n2 ), .Y(Z[0]));
  sg13g2_tielo u5 (.L_LO(Z[1]));
endmodule
