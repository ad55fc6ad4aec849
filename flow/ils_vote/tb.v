// Gate-level testbench of the routed ils_vote (checks/block_check.sh sim):
// every v (32 vectors), each output against its function written here.
// Prints "SIM ils_vote: N vectors, E errors".
`timescale 1ns / 1ps
module tb;
    reg  [4:0] v;
    wire any2_n, all3, any2lp_n, all3lp_n, m2, m4, mi2_n, tw2, fa_co, fa_s, par, fa2_co, fa2_s, wake_n, maj5, maj5lp_n, maj5lp, v4_st, v0_st_n;
    integer n = 0, err = 0, i;
    ils_vote dut (.v(v), .any2_n(any2_n), .all3(all3),
        .any2lp_n(any2lp_n), .all3lp_n(all3lp_n), .m2(m2), .m4(m4), .mi2_n(mi2_n), .tw2(tw2), .fa_co(fa_co), .fa_s(fa_s), .par(par),
        .fa2_co(fa2_co), .fa2_s(fa2_s), .wake_n(wake_n),
        .maj5(maj5), .maj5lp_n(maj5lp_n), .maj5lp(maj5lp), .v4_st(v4_st), .v0_st_n(v0_st_n));
    function integer ones(input [4:0] x);
        ones = x[0] + x[1] + x[2] + x[3] + x[4];
    endfunction
    reg [18:0] want, got;
    initial begin
        for (i = 0; i < 32; i = i + 1) begin
            v = i[4:0];
            #20;
            want = {!(ones(v & 5'b01111) >= 2), ones(v & 5'b01111) >= 3,
                    !(ones(v & 5'b11110) >= 2), !(ones(v & 5'b11110) >= 3),
                    ones(v & 5'b00111) >= 2, ones(v & 5'b11100) >= 2, !(ones(v & 5'b01110) >= 2),
                    2 * v[4] + v[0] + v[1] >= 2, ones(v & 5'b00111) >= 2, ^(v & 5'b00111), ^v,
                    ones(v & 5'b11100) >= 2, ^(v & 5'b11100), !(ones(v & 5'b01111) >= 3),
                    ones(v) >= 3, !(ones(v) >= 3), ones(v) >= 3, v[4], !v[0]};
            got = {any2_n, all3, any2lp_n, all3lp_n, m2, m4, mi2_n, tw2, fa_co, fa_s, par, fa2_co, fa2_s, wake_n, maj5, maj5lp_n, maj5lp, v4_st, v0_st_n};
            n = n + 1;
            if (got !== want) begin
                err = err + 1;
                if (err <= 10) $display("FAIL v=%b: got %b, want %b", v, got, want);
            end
        end
        $display("SIM ils_vote: %0d vectors, %0d errors", n, err);
        $finish;
    end
endmodule
