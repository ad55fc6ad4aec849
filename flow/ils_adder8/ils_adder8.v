// ils_adder8: 8-bit ripple-carry adder whose carry chain is built by hand
// from the ils_hd cells.  Sum bits are left to synthesis (kit
// XOR/XNOR cells); ils_hd cells are DONT_USE for synthesis, so every ils_hd
// instance below is one written here (flow/ils_adder8/instances.txt).
//
// Carry chain, c0 = cin; c_{i+1} = MAJ(a_i, b_i, c_i):
//   bit 0  ha_1 on a0, b0: g0 = a0 & b0 (COUT), p0 = a0 ^ b0 (SUM);
//          tw211_1: c1 = g0 | (p0 & cin) (with an XOR propagate too),
//          s0 = p0 ^ cin
//   bit 1  maji3_1                         -> c2_n = !c2
//   bit 2  maji3_1 on inverted a, b, c_n   -> c3 (MAJ is self-dual:
//          !MAJ(!a,!b,!c) = MAJ(a,b,c)); a2 via inv_1, b2 via inv_2
//   bit 3  maj3lp_1                        -> c4
//   bit 4  maji3lp_1                       -> c5_n, whose only load is
//          inv_1 -> c5 (the lp cell's weak pull-up keeps max_transition
//          only up to a few fF: its Liberty max_capacitance)
//   bit 5  maj3_1                          -> c6
//   bit 6  tw211_1: c7 = g6 | (p6 & c6)    (generate / propagate form:
//          the threshold gate 2*g + p + c >= 1.5 with g = a&b, p = a|b);
//          g6 and p6 from two maj3_1 with their third input tied:
//          MAJ(a, b, 0) = a & b (tielo_1), MAJ(a, b, 1) = a | b (tiehi_1)
//   bit 7  tw211lp_1: c8 = g7 | (p7 & c7)
//   cout   buf_1 (output buffer)
`default_nettype none
module ils_adder8 (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       cin,
    output wire [7:0] s,
    output wire       cout
);
    wire c1, c2_n, c3, c4, c5_n, c6, c7, c8;
    wire c5, a2_n, b2_n;
    wire g0, p0, g6, p6, tie_hi, tie_lo;
    wire g7 = a[7] & b[7];
    wire p7 = a[7] | b[7];

    ils_hd__ha_1      u_h0  (.A(a[0]), .B(b[0]), .COUT(g0), .SUM(p0));
    ils_hd__tw211_1   u_c1  (.A(g0),   .B(p0),   .C(cin),  .X(c1));
    ils_hd__maji3_1   u_c2  (.A(a[1]), .B(b[1]), .C(c1),   .Y(c2_n));
    ils_hd__inv_1     u_na2 (.A(a[2]), .Y(a2_n));
    ils_hd__inv_2     u_nb2 (.A(b[2]), .Y(b2_n));
    ils_hd__maji3_1   u_c3  (.A(a2_n), .B(b2_n), .C(c2_n), .Y(c3));
    ils_hd__maj3lp_1  u_c4  (.A(a[3]), .B(b[3]), .C(c3),   .X(c4));
    ils_hd__maji3lp_1 u_c5  (.A(a[4]), .B(b[4]), .C(c4),   .Y(c5_n));
    ils_hd__inv_1     u_nc5 (.A(c5_n), .Y(c5));
    ils_hd__maj3_1    u_c6  (.A(a[5]), .B(b[5]), .C(c5),   .X(c6));
    ils_hd__tielo_1   u_lo  (.LO(tie_lo));
    ils_hd__tiehi_1   u_hi  (.HI(tie_hi));
    ils_hd__maj3_1    u_g6  (.A(a[6]), .B(b[6]), .C(tie_lo), .X(g6));
    ils_hd__maj3_1    u_p6  (.A(a[6]), .B(b[6]), .C(tie_hi), .X(p6));
    ils_hd__tw211_1   u_c7  (.A(g6),   .B(p6),   .C(c6),   .X(c7));
    ils_hd__tw211lp_1 u_c8  (.A(g7),   .B(p7),   .C(c7),   .X(c8));
    ils_hd__buf_1     u_co  (.A(c8),   .X(cout));

    assign s[0] = p0 ^ cin;
    assign s[1] = a[1] ^ b[1] ^ c1;
    assign s[2] = a[2] ^ b[2] ^ ~c2_n;
    assign s[3] = a[3] ^ b[3] ^ c3;
    assign s[4] = a[4] ^ b[4] ^ c4;
    assign s[5] = a[5] ^ b[5] ^ c5;
    assign s[6] = a[6] ^ b[6] ^ c6;
    assign s[7] = a[7] ^ b[7] ^ c7;
endmodule
`default_nettype wire
