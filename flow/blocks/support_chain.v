// support_chain: proves the block flow with the support cells only
// (pv_inv_*, pv_buf_*, pv_tiehi_1, pv_tielo_1), until the arithmetic cells exist.
//   y  = a through a 6-stage chain (inv_1 inv_2 buf_2 inv_4 buf_4 inv_1: 4 inversions) -> a
//   z0 = !b, z1 = !b, z2 = b  (a small fan-out tree from one buf_2)
//   hi = 1, lo = 0            (tie cells)
module support_chain (a, b, y, z, hi, lo);
  input  a, b;
  output y;
  output [2:0] z;
  output hi, lo;
  wire n1, n2, n3, n4, n5, t, tn;

  pv_inv_1 u_c1 (.A(a),  .Y(n1));
  pv_inv_2 u_c2 (.A(n1), .Y(n2));
  pv_buf_2 u_c3 (.A(n2), .Y(n3));
  pv_inv_4 u_c4 (.A(n3), .Y(n4));
  pv_buf_4 u_c5 (.A(n4), .Y(n5));
  pv_inv_1 u_c6 (.A(n5), .Y(y));

  pv_buf_2 u_t0 (.A(b),  .Y(t));
  pv_inv_2 u_t1 (.A(t),  .Y(z[0]));
  pv_inv_1 u_t2 (.A(t),  .Y(tn));
  pv_inv_1 u_t3 (.A(tn), .Y(z[2]));
  pv_buf_2 u_t4 (.A(tn), .Y(z[1]));

  pv_tiehi_1 u_hi (.HI(hi));
  pv_tielo_1 u_lo (.LO(lo));
endmodule
