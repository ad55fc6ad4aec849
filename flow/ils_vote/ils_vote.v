// ils_vote: voting and detection over five sensor flags, as an always-on
// domain would wake a tile.  Every ils_hd instance is
// written here (instances.txt); the parity bit is synthesised from kit
// cells, so kit and ils_hd cells share rows.
//   any2_n   not (at least 2 of v[3:0]) th2of4_1  -> inv_4 (x4 drive)
//   all3     at least 3 of v[3:0]      th3of4_1   -> buf_4
//   any2lp_n not (2 of v[4:1])         th2of4lp_1 -> invlp_1 (an lp
//   all3lp_n not (3 of v[4:1])         th3of4lp_1 -> invlp_1  output drives
//            one lp inverter: the always-on path stays lp end to end)
//   m2, m4   majority of v[2:0], v[4:2] maj3_2, maj3_4
//   mi2_n    not majority of v[3:1]    maji3_2
//   tw2      2 v[4] + v[0] + v[1] >= 1.5  tw211_2
//   fa_co, fa_s  v[0] + v[1] + v[2]     fa_1 (the paper's full adder),
//            its carry -> buf_2
//   fa2_co, fa2_s  v[2] + v[3] + v[4]   fa_2 (x2 outputs)
//   wake_n   not (3 of v[3:0]) onto the tile's wake line (80 fF, 1.1 ns):
//            written as inv_1, sized by the resizer within its family
//   maj5     majority of v              maj5_1
//   maj5lp_n not majority of v          maj5lp_1 -> invlp_1 (lp: one load)
//   maj5lp   majority of v              maj5lp_1 -> buflp_1 (the same net
//            buffered, lp)
//   v4_st    v[4] through a Schmitt buffer, v0_st_n v[0] through a Schmitt
//            inverter (release 3: a slow or noisy sensor flag cleaned up)
//   par      parity of v (kit cells)
`default_nettype none
module ils_vote (
    input  wire [4:0] v,
    output wire       any2_n, all3, any2lp_n, all3lp_n,
    output wire       m2, m4, mi2_n, tw2, fa_co, fa_s, par,
    output wire       fa2_co, fa2_s, wake_n, maj5, maj5lp_n, maj5lp,
    output wire       v4_st, v0_st_n
);
    wire n_all3, n_any2, n_any2lp, n_all3lp, n_faco, n_maj5lp;
    ils_hd__th2of4_1   u_th2    (.A(v[0]), .B(v[1]), .C(v[2]), .D(v[3]), .X(n_any2));
    ils_hd__inv_4      u_iany2  (.A(n_any2), .Y(any2_n));
    ils_hd__th3of4_1   u_th3    (.A(v[0]), .B(v[1]), .C(v[2]), .D(v[3]), .X(n_all3));
    ils_hd__buf_4      u_ball3  (.A(n_all3), .X(all3));
    ils_hd__th2of4lp_1 u_th2lp  (.A(v[1]), .B(v[2]), .C(v[3]), .D(v[4]), .X(n_any2lp));
    ils_hd__invlp_1    u_i2lp   (.A(n_any2lp), .Y(any2lp_n));
    ils_hd__th3of4lp_1 u_th3lp  (.A(v[1]), .B(v[2]), .C(v[3]), .D(v[4]), .X(n_all3lp));
    ils_hd__invlp_1    u_i3lp   (.A(n_all3lp), .Y(all3lp_n));
    ils_hd__maj3_2     u_m2     (.A(v[0]), .B(v[1]), .C(v[2]), .X(m2));
    ils_hd__maj3_4     u_m4     (.A(v[2]), .B(v[3]), .C(v[4]), .X(m4));
    ils_hd__maji3_2    u_mi2    (.A(v[1]), .B(v[2]), .C(v[3]), .Y(mi2_n));
    ils_hd__tw211_2    u_tw2    (.A(v[4]), .B(v[0]), .C(v[1]), .X(tw2));
    ils_hd__fa_1       u_fa     (.A(v[0]), .B(v[1]), .CIN(v[2]), .COUT(n_faco), .SUM(fa_s));
    ils_hd__buf_2      u_bfaco  (.A(n_faco), .X(fa_co));
    ils_hd__fa_2       u_fa2    (.A(v[2]), .B(v[3]), .CIN(v[4]), .COUT(fa2_co), .SUM(fa2_s));
    // written as inv_1; the resizer sizes it up within ils_inv (instances.txt)
    ils_hd__inv_1      u_wake   (.A(n_all3), .Y(wake_n));
    ils_hd__maj5_1     u_maj5   (.A(v[0]), .B(v[1]), .C(v[2]), .D(v[3]), .E(v[4]), .X(maj5));
    ils_hd__maj5lp_1   u_maj5lp (.A(v[0]), .B(v[1]), .C(v[2]), .D(v[3]), .E(v[4]), .X(n_maj5lp));
    ils_hd__invlp_1    u_i5lp   (.A(n_maj5lp), .Y(maj5lp_n));
    ils_hd__buflp_1    u_b5lp   (.A(n_maj5lp), .X(maj5lp));
    ils_hd__schmittbuf_1 u_sbuf (.A(v[4]), .X(v4_st));
    ils_hd__schmittinv_1 u_sinv (.A(v[0]), .Y(v0_st_n));
    assign par = ^v;
endmodule
`default_nettype wire
