// Yosys techmap: $fa onto our cells, in the manner of ORFS's ADDER_MAP_FILE.
//   a bit whose carry-in is constant 0 -> pv_ha          (S = A ^ B, CO = A & B)
//   every other bit                    -> pv_fa_mirror   (exact 28T mirror adder)
// $fa is bit-parallel (WIDTH); X is the carry, Y the sum.
(* techmap_celltype = "$fa" *)
module _pv_fa_map (A, B, C, X, Y);
  parameter WIDTH = 1;
  parameter _TECHMAP_CONSTMSK_C_ = 0;
  parameter _TECHMAP_CONSTVAL_C_ = 0;
  (* force_downto *) input  [WIDTH-1:0] A, B, C;
  (* force_downto *) output [WIDTH-1:0] X, Y;
  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : bit
      if (_TECHMAP_CONSTMSK_C_[i] && !_TECHMAP_CONSTVAL_C_[i]) begin : ha
        pv_ha cell (.A(A[i]), .B(B[i]), .S(Y[i]), .CO(X[i]));
      end else begin : fa
        pv_fa_mirror cell (.A(A[i]), .B(B[i]), .CI(C[i]), .S(Y[i]), .CO(X[i]));
      end
    end
  endgenerate
endmodule
