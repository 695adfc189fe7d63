// rca8_approx_ha: rca8_approx with the exact bits built from the cells that are drawn
// (pv_fa_mirror has no layout yet): each exact full adder is two pv_ha and a pv_or2_1
// (s = a ^ b ^ ci, co = a.b | (a ^ b).ci). 4 LSBs on pv_fa_ama5 (S = B, CO = A).
// Arithmetic: s[3:0] = b[3:0]; s[8:4] = a[7:4] + b[7:4] + a[3].
module rca8_approx_ha (a, b, s);
  input  [7:0] a, b;
  output [8:0] s;
  wire   [7:0] c;
  wire   [7:4] h, c1, c2;

  pv_tielo_1   u_ci (.LO(c[0]));

  pv_fa_ama5   u_b0 (.A(a[0]), .B(b[0]), .CI(c[0]), .S(s[0]), .CO(c[1]));
  pv_fa_ama5   u_b1 (.A(a[1]), .B(b[1]), .CI(c[1]), .S(s[1]), .CO(c[2]));
  pv_fa_ama5   u_b2 (.A(a[2]), .B(b[2]), .CI(c[2]), .S(s[2]), .CO(c[3]));
  pv_fa_ama5   u_b3 (.A(a[3]), .B(b[3]), .CI(c[3]), .S(s[3]), .CO(c[4]));

  pv_ha   u_h4a (.A(a[4]), .B(b[4]), .S(h[4]), .CO(c1[4]));
  pv_ha   u_h4b (.A(h[4]), .B(c[4]), .S(s[4]), .CO(c2[4]));
  pv_or2_1 u_o4 (.A(c1[4]), .B(c2[4]), .X(c[5]));
  pv_ha   u_h5a (.A(a[5]), .B(b[5]), .S(h[5]), .CO(c1[5]));
  pv_ha   u_h5b (.A(h[5]), .B(c[5]), .S(s[5]), .CO(c2[5]));
  pv_or2_1 u_o5 (.A(c1[5]), .B(c2[5]), .X(c[6]));
  pv_ha   u_h6a (.A(a[6]), .B(b[6]), .S(h[6]), .CO(c1[6]));
  pv_ha   u_h6b (.A(h[6]), .B(c[6]), .S(s[6]), .CO(c2[6]));
  pv_or2_1 u_o6 (.A(c1[6]), .B(c2[6]), .X(c[7]));
  pv_ha   u_h7a (.A(a[7]), .B(b[7]), .S(h[7]), .CO(c1[7]));
  pv_ha   u_h7b (.A(h[7]), .B(c[7]), .S(s[7]), .CO(c2[7]));
  pv_or2_1 u_o7 (.A(c1[7]), .B(c2[7]), .X(s[8]));
endmodule
