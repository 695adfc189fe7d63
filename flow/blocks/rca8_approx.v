// rca8_approx: 8-bit ripple-carry adder, s = a + b (9-bit result), with the
// 4 LSBs on the approximate mirror adder AMA5 (pv_fa_ama5: S = B, CO = A;
// its CI pin has no device behind it) and the 4 MSBs on the exact mirror
// adder pv_fa_mirror. Carry-in of bit 0 is tied low by pv_tielo_1.
// Arithmetic: s[3:0] = b[3:0]; s[8:4] = a[7:4] + b[7:4] + a[3].
module rca8_approx (a, b, s);
  input  [7:0] a, b;
  output [8:0] s;
  wire   [7:0] c;   // c[i] = carry into bit i; the carry out of bit 7 is s[8]

  pv_tielo_1   u_ci (.LO(c[0]));

  pv_fa_ama5   u_b0 (.A(a[0]), .B(b[0]), .CI(c[0]), .S(s[0]), .CO(c[1]));
  pv_fa_ama5   u_b1 (.A(a[1]), .B(b[1]), .CI(c[1]), .S(s[1]), .CO(c[2]));
  pv_fa_ama5   u_b2 (.A(a[2]), .B(b[2]), .CI(c[2]), .S(s[2]), .CO(c[3]));
  pv_fa_ama5   u_b3 (.A(a[3]), .B(b[3]), .CI(c[3]), .S(s[3]), .CO(c[4]));

  pv_fa_mirror u_b4 (.A(a[4]), .B(b[4]), .CI(c[4]), .S(s[4]), .CO(c[5]));
  pv_fa_mirror u_b5 (.A(a[5]), .B(b[5]), .CI(c[5]), .S(s[5]), .CO(c[6]));
  pv_fa_mirror u_b6 (.A(a[6]), .B(b[6]), .CI(c[6]), .S(s[6]), .CO(c[7]));
  pv_fa_mirror u_b7 (.A(a[7]), .B(b[7]), .CI(c[7]), .S(s[7]), .CO(s[8]));
endmodule
