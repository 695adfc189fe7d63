// Yosys techmap: $alu (from alumacc) as a ripple chain of $fa cells, so that
// every adder bit becomes one full adder that fa_map.v can put on pv_fa_mirror
// (Yosys' default $alu map builds a carry-lookahead $lcu out of AND/OR gates).
(* techmap_celltype = "$alu" *)
module _pv_alu_ripple (A, B, CI, BI, X, Y, CO);
  parameter A_SIGNED = 0;
  parameter B_SIGNED = 0;
  parameter A_WIDTH = 1;
  parameter B_WIDTH = 1;
  parameter Y_WIDTH = 1;
  (* force_downto *) input  [A_WIDTH-1:0] A;
  (* force_downto *) input  [B_WIDTH-1:0] B;
  input CI, BI;
  (* force_downto *) output [Y_WIDTH-1:0] X, Y, CO;

  (* force_downto *) wire [Y_WIDTH-1:0] aa, bb0, bb;
  \$pos #(.A_SIGNED(A_SIGNED), .A_WIDTH(A_WIDTH), .Y_WIDTH(Y_WIDTH)) a_ext (.A(A), .Y(aa));
  \$pos #(.A_SIGNED(B_SIGNED), .A_WIDTH(B_WIDTH), .Y_WIDTH(Y_WIDTH)) b_ext (.A(B), .Y(bb0));
  assign bb = bb0 ^ {Y_WIDTH{BI}};
  (* force_downto *) wire [Y_WIDTH:0] c = {CO, CI};
  \$fa #(.WIDTH(Y_WIDTH)) ripple (.A(aa), .B(bb), .C(c[Y_WIDTH-1:0]), .X(CO), .Y(Y));
  assign X = aa ^ bb;
endmodule
