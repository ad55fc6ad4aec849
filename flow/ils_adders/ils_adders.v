// ils_adders: the paper's two 8-bit adders (section 6, Fig. 9)
// and their lp twins, every cell written here by hand (instances.txt);
// interface, equations and gate levels: flow/ils_adders/about.md.  Carry-in
// 0 for every adder.
//   u_rca_*: ripple-carry, eight ils_hd__fa_1 in a chain (Fig. 9(c)).
//   u_cla_*: carry-lookahead; carries from the weighted threshold gate
//     tw22111 = [2A + 2B + C + D + E >= 4] (2-bit group carry; with E tied
//     0/1 a group's generate G and carry-if-carry-in P), sums from
//     tw2111 = [2A + B + C + D >= 3] with A = !c_{i+1}: s_i = [a + b + c_i - 2 c_{i+1} >= 1].
//   u_rcalp_*, u_clalp_*: the same two adders, each cell its lp twin
//     (falp_1; halp_1, tw22111lp_1, maj3lp_1, tw211lp_1, invlp_1,
//     tw2111lp_1), the tie cells the standard tielo_1/tiehi_1 (there are
//     no lp ties), each adder its own.
`default_nettype none
module ils_adders (
    input  wire [7:0] a_rca,
    input  wire [7:0] b_rca,
    output wire [7:0] s_rca,
    output wire       cout_rca,
    input  wire [7:0] a_cla,
    input  wire [7:0] b_cla,
    output wire [7:0] s_cla,
    output wire       cout_cla,
    input  wire [7:0] a_rcalp,
    input  wire [7:0] b_rcalp,
    output wire [7:0] s_rcalp,
    output wire       cout_rcalp,
    input  wire [7:0] a_clalp,
    input  wire [7:0] b_clalp,
    output wire [7:0] s_clalp,
    output wire       cout_clalp
);
    // ---- ripple-carry: c_{i+1}, s_i = FA(a_i, b_i, c_i), c_0 = 0
    wire rca_c0, rca_c1, rca_c2, rca_c3, rca_c4, rca_c5, rca_c6, rca_c7;
    ils_hd__tielo_1 u_rca_lo (.LO(rca_c0));
    ils_hd__fa_1    u_rca_fa0 (.A(a_rca[0]), .B(b_rca[0]), .CIN(rca_c0), .COUT(rca_c1), .SUM(s_rca[0]));
    ils_hd__fa_1    u_rca_fa1 (.A(a_rca[1]), .B(b_rca[1]), .CIN(rca_c1), .COUT(rca_c2), .SUM(s_rca[1]));
    ils_hd__fa_1    u_rca_fa2 (.A(a_rca[2]), .B(b_rca[2]), .CIN(rca_c2), .COUT(rca_c3), .SUM(s_rca[2]));
    ils_hd__fa_1    u_rca_fa3 (.A(a_rca[3]), .B(b_rca[3]), .CIN(rca_c3), .COUT(rca_c4), .SUM(s_rca[3]));
    ils_hd__fa_1    u_rca_fa4 (.A(a_rca[4]), .B(b_rca[4]), .CIN(rca_c4), .COUT(rca_c5), .SUM(s_rca[4]));
    ils_hd__fa_1    u_rca_fa5 (.A(a_rca[5]), .B(b_rca[5]), .CIN(rca_c5), .COUT(rca_c6), .SUM(s_rca[5]));
    ils_hd__fa_1    u_rca_fa6 (.A(a_rca[6]), .B(b_rca[6]), .CIN(rca_c6), .COUT(rca_c7), .SUM(s_rca[6]));
    ils_hd__fa_1    u_rca_fa7 (.A(a_rca[7]), .B(b_rca[7]), .CIN(rca_c7), .COUT(cout_rca), .SUM(s_rca[7]));

    // ---- carry-lookahead; group j = bits 2j, 2j+1
    wire cla_lo, cla_hi;
    wire cla_g1, cla_p1, cla_g2, cla_p2, cla_g3, cla_p3;
    wire cla_c1, cla_c2, cla_c3, cla_c4, cla_c5, cla_c6, cla_c7;
    wire cla_c2_n, cla_c3_n, cla_c4_n, cla_c5_n, cla_c6_n, cla_c7_n, cla_c8_n;
    ils_hd__tielo_1   u_cla_lo (.LO(cla_lo));
    ils_hd__tiehi_1   u_cla_hi (.HI(cla_hi));
    // bit 0: c1 = a0 & b0, s0 = a0 ^ b0                                (level 1, s0 2)
    ils_hd__ha_1      u_cla_h0 (.A(a_cla[0]), .B(b_cla[0]), .COUT(cla_c1), .SUM(s_cla[0]));
    // level 1: G_j = [2a_{2j+1} + 2b_{2j+1} + a_{2j} + b_{2j} >= 4], P_j: the same with carry-in 1;
    // c2 = G_0 (carry-in 0)
    ils_hd__tw22111_1 u_cla_g0 (.A(a_cla[1]), .B(b_cla[1]), .C(a_cla[0]), .D(b_cla[0]), .E(cla_lo), .X(cla_c2));
    ils_hd__tw22111_1 u_cla_g1 (.A(a_cla[3]), .B(b_cla[3]), .C(a_cla[2]), .D(b_cla[2]), .E(cla_lo), .X(cla_g1));
    ils_hd__tw22111_1 u_cla_p1 (.A(a_cla[3]), .B(b_cla[3]), .C(a_cla[2]), .D(b_cla[2]), .E(cla_hi), .X(cla_p1));
    ils_hd__tw22111_1 u_cla_g2 (.A(a_cla[5]), .B(b_cla[5]), .C(a_cla[4]), .D(b_cla[4]), .E(cla_lo), .X(cla_g2));
    ils_hd__tw22111_1 u_cla_p2 (.A(a_cla[5]), .B(b_cla[5]), .C(a_cla[4]), .D(b_cla[4]), .E(cla_hi), .X(cla_p2));
    ils_hd__tw22111_1 u_cla_g3 (.A(a_cla[7]), .B(b_cla[7]), .C(a_cla[6]), .D(b_cla[6]), .E(cla_lo), .X(cla_g3));
    ils_hd__tw22111_1 u_cla_p3 (.A(a_cla[7]), .B(b_cla[7]), .C(a_cla[6]), .D(b_cla[6]), .E(cla_hi), .X(cla_p3));
    // level 2: c3 = MAJ(a2, b2, c2); c4 = G_1 | P_1 & c2 = [2 G_1 + P_1 + c2 >= 2];
    // c5 = [2a4 + 2b4 + G_1 + P_1 + c2 >= 4]; c6 = [2G_2 + 2P_2 + G_1 + P_1 + c2 >= 4]
    ils_hd__maj3_1    u_cla_c3 (.A(a_cla[2]), .B(b_cla[2]), .C(cla_c2), .X(cla_c3));
    ils_hd__tw211_1   u_cla_c4 (.A(cla_g1), .B(cla_p1), .C(cla_c2), .X(cla_c4));
    ils_hd__tw22111_1 u_cla_c5 (.A(a_cla[4]), .B(b_cla[4]), .C(cla_g1), .D(cla_p1), .E(cla_c2), .X(cla_c5));
    ils_hd__tw22111_1 u_cla_c6 (.A(cla_g2), .B(cla_p2), .C(cla_g1), .D(cla_p1), .E(cla_c2), .X(cla_c6));
    // level 3: c7 = MAJ(a6, b6, c6); c8 = [2G_3 + 2P_3 + G_2 + P_2 + c4 >= 4]
    ils_hd__maj3_1    u_cla_c7 (.A(a_cla[6]), .B(b_cla[6]), .C(cla_c6), .X(cla_c7));
    ils_hd__tw22111_1 u_cla_c8 (.A(cla_g3), .B(cla_p3), .C(cla_g2), .D(cla_p2), .E(cla_c4), .X(cout_cla));
    // sums: s_i = [2 !c_{i+1} + a_i + b_i + c_i >= 3]                   (s7: level 4)
    ils_hd__inv_1     u_cla_n2 (.A(cla_c2), .Y(cla_c2_n));
    ils_hd__inv_1     u_cla_n3 (.A(cla_c3), .Y(cla_c3_n));
    ils_hd__inv_1     u_cla_n4 (.A(cla_c4), .Y(cla_c4_n));
    ils_hd__inv_1     u_cla_n5 (.A(cla_c5), .Y(cla_c5_n));
    ils_hd__inv_1     u_cla_n6 (.A(cla_c6), .Y(cla_c6_n));
    ils_hd__inv_1     u_cla_n7 (.A(cla_c7), .Y(cla_c7_n));
    ils_hd__inv_1     u_cla_n8 (.A(cout_cla), .Y(cla_c8_n));
    ils_hd__tw2111_1  u_cla_s1 (.A(cla_c2_n), .B(a_cla[1]), .C(b_cla[1]), .D(cla_c1), .X(s_cla[1]));
    ils_hd__tw2111_1  u_cla_s2 (.A(cla_c3_n), .B(a_cla[2]), .C(b_cla[2]), .D(cla_c2), .X(s_cla[2]));
    ils_hd__tw2111_1  u_cla_s3 (.A(cla_c4_n), .B(a_cla[3]), .C(b_cla[3]), .D(cla_c3), .X(s_cla[3]));
    ils_hd__tw2111_1  u_cla_s4 (.A(cla_c5_n), .B(a_cla[4]), .C(b_cla[4]), .D(cla_c4), .X(s_cla[4]));
    ils_hd__tw2111_1  u_cla_s5 (.A(cla_c6_n), .B(a_cla[5]), .C(b_cla[5]), .D(cla_c5), .X(s_cla[5]));
    ils_hd__tw2111_1  u_cla_s6 (.A(cla_c7_n), .B(a_cla[6]), .C(b_cla[6]), .D(cla_c6), .X(s_cla[6]));
    ils_hd__tw2111_1  u_cla_s7 (.A(cla_c8_n), .B(a_cla[7]), .C(b_cla[7]), .D(cla_c7), .X(s_cla[7]));

    // ---- ripple-carry, lp cells: c_{i+1}, s_i = FA(a_i, b_i, c_i), c_0 = 0
    wire rcalp_c0, rcalp_c1, rcalp_c2, rcalp_c3, rcalp_c4, rcalp_c5, rcalp_c6, rcalp_c7;
    ils_hd__tielo_1 u_rcalp_lo (.LO(rcalp_c0));
    ils_hd__falp_1  u_rcalp_fa0 (.A(a_rcalp[0]), .B(b_rcalp[0]), .CIN(rcalp_c0), .COUT(rcalp_c1), .SUM(s_rcalp[0]));
    ils_hd__falp_1  u_rcalp_fa1 (.A(a_rcalp[1]), .B(b_rcalp[1]), .CIN(rcalp_c1), .COUT(rcalp_c2), .SUM(s_rcalp[1]));
    ils_hd__falp_1  u_rcalp_fa2 (.A(a_rcalp[2]), .B(b_rcalp[2]), .CIN(rcalp_c2), .COUT(rcalp_c3), .SUM(s_rcalp[2]));
    ils_hd__falp_1  u_rcalp_fa3 (.A(a_rcalp[3]), .B(b_rcalp[3]), .CIN(rcalp_c3), .COUT(rcalp_c4), .SUM(s_rcalp[3]));
    ils_hd__falp_1  u_rcalp_fa4 (.A(a_rcalp[4]), .B(b_rcalp[4]), .CIN(rcalp_c4), .COUT(rcalp_c5), .SUM(s_rcalp[4]));
    ils_hd__falp_1  u_rcalp_fa5 (.A(a_rcalp[5]), .B(b_rcalp[5]), .CIN(rcalp_c5), .COUT(rcalp_c6), .SUM(s_rcalp[5]));
    ils_hd__falp_1  u_rcalp_fa6 (.A(a_rcalp[6]), .B(b_rcalp[6]), .CIN(rcalp_c6), .COUT(rcalp_c7), .SUM(s_rcalp[6]));
    ils_hd__falp_1  u_rcalp_fa7 (.A(a_rcalp[7]), .B(b_rcalp[7]), .CIN(rcalp_c7), .COUT(cout_rcalp), .SUM(s_rcalp[7]));

    // ---- carry-lookahead, lp cells; group j = bits 2j, 2j+1
    wire clalp_lo, clalp_hi;
    wire clalp_g1, clalp_p1, clalp_g2, clalp_p2, clalp_g3, clalp_p3;
    wire clalp_c1, clalp_c2, clalp_c3, clalp_c4, clalp_c5, clalp_c6, clalp_c7;
    wire clalp_c2_n, clalp_c3_n, clalp_c4_n, clalp_c5_n, clalp_c6_n, clalp_c7_n, clalp_c8_n;
    ils_hd__tielo_1   u_clalp_lo (.LO(clalp_lo));
    ils_hd__tiehi_1   u_clalp_hi (.HI(clalp_hi));
    // bit 0: c1 = a0 & b0, s0 = a0 ^ b0                                (level 1, s0 2)
    ils_hd__halp_1    u_clalp_h0 (.A(a_clalp[0]), .B(b_clalp[0]), .COUT(clalp_c1), .SUM(s_clalp[0]));
    // level 1: G_j = [2a_{2j+1} + 2b_{2j+1} + a_{2j} + b_{2j} >= 4], P_j: the same with carry-in 1;
    // c2 = G_0 (carry-in 0)
    ils_hd__tw22111lp_1 u_clalp_g0 (.A(a_clalp[1]), .B(b_clalp[1]), .C(a_clalp[0]), .D(b_clalp[0]), .E(clalp_lo), .X(clalp_c2));
    ils_hd__tw22111lp_1 u_clalp_g1 (.A(a_clalp[3]), .B(b_clalp[3]), .C(a_clalp[2]), .D(b_clalp[2]), .E(clalp_lo), .X(clalp_g1));
    ils_hd__tw22111lp_1 u_clalp_p1 (.A(a_clalp[3]), .B(b_clalp[3]), .C(a_clalp[2]), .D(b_clalp[2]), .E(clalp_hi), .X(clalp_p1));
    ils_hd__tw22111lp_1 u_clalp_g2 (.A(a_clalp[5]), .B(b_clalp[5]), .C(a_clalp[4]), .D(b_clalp[4]), .E(clalp_lo), .X(clalp_g2));
    ils_hd__tw22111lp_1 u_clalp_p2 (.A(a_clalp[5]), .B(b_clalp[5]), .C(a_clalp[4]), .D(b_clalp[4]), .E(clalp_hi), .X(clalp_p2));
    ils_hd__tw22111lp_1 u_clalp_g3 (.A(a_clalp[7]), .B(b_clalp[7]), .C(a_clalp[6]), .D(b_clalp[6]), .E(clalp_lo), .X(clalp_g3));
    ils_hd__tw22111lp_1 u_clalp_p3 (.A(a_clalp[7]), .B(b_clalp[7]), .C(a_clalp[6]), .D(b_clalp[6]), .E(clalp_hi), .X(clalp_p3));
    // level 2: c3 = MAJ(a2, b2, c2); c4 = G_1 | P_1 & c2 = [2 G_1 + P_1 + c2 >= 2];
    // c5 = [2a4 + 2b4 + G_1 + P_1 + c2 >= 4]; c6 = [2G_2 + 2P_2 + G_1 + P_1 + c2 >= 4]
    ils_hd__maj3lp_1  u_clalp_c3 (.A(a_clalp[2]), .B(b_clalp[2]), .C(clalp_c2), .X(clalp_c3));
    ils_hd__tw211lp_1 u_clalp_c4 (.A(clalp_g1), .B(clalp_p1), .C(clalp_c2), .X(clalp_c4));
    ils_hd__tw22111lp_1 u_clalp_c5 (.A(a_clalp[4]), .B(b_clalp[4]), .C(clalp_g1), .D(clalp_p1), .E(clalp_c2), .X(clalp_c5));
    ils_hd__tw22111lp_1 u_clalp_c6 (.A(clalp_g2), .B(clalp_p2), .C(clalp_g1), .D(clalp_p1), .E(clalp_c2), .X(clalp_c6));
    // level 3: c7 = MAJ(a6, b6, c6); c8 = [2G_3 + 2P_3 + G_2 + P_2 + c4 >= 4]
    ils_hd__maj3lp_1  u_clalp_c7 (.A(a_clalp[6]), .B(b_clalp[6]), .C(clalp_c6), .X(clalp_c7));
    ils_hd__tw22111lp_1 u_clalp_c8 (.A(clalp_g3), .B(clalp_p3), .C(clalp_g2), .D(clalp_p2), .E(clalp_c4), .X(cout_clalp));
    // sums: s_i = [2 !c_{i+1} + a_i + b_i + c_i >= 3]                   (s7: level 4)
    ils_hd__invlp_1   u_clalp_n2 (.A(clalp_c2), .Y(clalp_c2_n));
    ils_hd__invlp_1   u_clalp_n3 (.A(clalp_c3), .Y(clalp_c3_n));
    ils_hd__invlp_1   u_clalp_n4 (.A(clalp_c4), .Y(clalp_c4_n));
    ils_hd__invlp_1   u_clalp_n5 (.A(clalp_c5), .Y(clalp_c5_n));
    ils_hd__invlp_1   u_clalp_n6 (.A(clalp_c6), .Y(clalp_c6_n));
    ils_hd__invlp_1   u_clalp_n7 (.A(clalp_c7), .Y(clalp_c7_n));
    ils_hd__invlp_1   u_clalp_n8 (.A(cout_clalp), .Y(clalp_c8_n));
    ils_hd__tw2111lp_1 u_clalp_s1 (.A(clalp_c2_n), .B(a_clalp[1]), .C(b_clalp[1]), .D(clalp_c1), .X(s_clalp[1]));
    ils_hd__tw2111lp_1 u_clalp_s2 (.A(clalp_c3_n), .B(a_clalp[2]), .C(b_clalp[2]), .D(clalp_c2), .X(s_clalp[2]));
    ils_hd__tw2111lp_1 u_clalp_s3 (.A(clalp_c4_n), .B(a_clalp[3]), .C(b_clalp[3]), .D(clalp_c3), .X(s_clalp[3]));
    ils_hd__tw2111lp_1 u_clalp_s4 (.A(clalp_c5_n), .B(a_clalp[4]), .C(b_clalp[4]), .D(clalp_c4), .X(s_clalp[4]));
    ils_hd__tw2111lp_1 u_clalp_s5 (.A(clalp_c6_n), .B(a_clalp[5]), .C(b_clalp[5]), .D(clalp_c5), .X(s_clalp[5]));
    ils_hd__tw2111lp_1 u_clalp_s6 (.A(clalp_c7_n), .B(a_clalp[6]), .C(b_clalp[6]), .D(clalp_c6), .X(s_clalp[6]));
    ils_hd__tw2111lp_1 u_clalp_s7 (.A(clalp_c8_n), .B(a_clalp[7]), .C(b_clalp[7]), .D(clalp_c7), .X(s_clalp[7]));
endmodule
`default_nettype wire
