// add16: behavioural 16-bit adder, synthesised by Yosys onto the pv_ cells
// ($fa -> pv_fa_mirror through flow/yosys/fa_map.v, the rest by ABC on our Liberty).
module add16 (a, b, s);
  input  [15:0] a, b;
  output [16:0] s;
  assign s = a + b;
endmodule
