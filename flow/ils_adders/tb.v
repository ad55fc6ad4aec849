// Gate-level testbench of the routed ils_adders (checks/block_check.sh sim):
// the four adders (rca, cla and their lp twins rcalp, clalp) get the same
// a, b (carry-in 0): the paper's named vectors
// first (the longest carry 11111111 + 00000001 first of all), then every
// pair of 8-bit operands (2^16, which holds every input pair of each 4-bit
// slice).  With +named_only only the named vectors run (fault 13).
// Prints one FAIL line per wrong sum (at most 10 per adder) and
// "SIM ils_adders: N vectors, E errors" (E over the four adders).
`timescale 1ns / 1ps
module tb;
    reg  [7:0] a, b;
    wire [7:0] s_rca, s_cla, s_rcalp, s_clalp;
    wire       cout_rca, cout_cla, cout_rcalp, cout_clalp;
    integer n = 0, err = 0, err_rca = 0, err_cla = 0, err_rcalp = 0, err_clalp = 0, i;
    ils_adders dut (.a_rca(a), .b_rca(b), .s_rca(s_rca), .cout_rca(cout_rca),
                    .a_cla(a), .b_cla(b), .s_cla(s_cla), .cout_cla(cout_cla),
                    .a_rcalp(a), .b_rcalp(b), .s_rcalp(s_rcalp), .cout_rcalp(cout_rcalp),
                    .a_clalp(a), .b_clalp(b), .s_clalp(s_clalp), .cout_clalp(cout_clalp));

    task check(input [7:0] ta, input [7:0] tb_);
        reg [8:0] want;
        begin
            a = ta; b = tb_;
            #20;
            want = ta + tb_;
            n = n + 1;
            if ({cout_rca, s_rca} !== want) begin
                err_rca = err_rca + 1;
                if (err_rca <= 10)
                    $display("FAIL rca %b + %b: got %b %b, want %b %b",
                             ta, tb_, cout_rca, s_rca, want[8], want[7:0]);
            end
            if ({cout_cla, s_cla} !== want) begin
                err_cla = err_cla + 1;
                if (err_cla <= 10)
                    $display("FAIL cla %b + %b: got %b %b, want %b %b",
                             ta, tb_, cout_cla, s_cla, want[8], want[7:0]);
            end
            if ({cout_rcalp, s_rcalp} !== want) begin
                err_rcalp = err_rcalp + 1;
                if (err_rcalp <= 10)
                    $display("FAIL rcalp %b + %b: got %b %b, want %b %b",
                             ta, tb_, cout_rcalp, s_rcalp, want[8], want[7:0]);
            end
            if ({cout_clalp, s_clalp} !== want) begin
                err_clalp = err_clalp + 1;
                if (err_clalp <= 10)
                    $display("FAIL clalp %b + %b: got %b %b, want %b %b",
                             ta, tb_, cout_clalp, s_clalp, want[8], want[7:0]);
            end
        end
    endtask

    initial begin
        check(8'b11111111, 8'b00000001);   // the longest carry (the paper's case)
        check(8'b00000000, 8'b00000000);
        check(8'b11111111, 8'b11111111);
        check(8'b10101010, 8'b01010101);   // every bit propagates, no carry
        check(8'b11111111, 8'b00000001);
        check(8'b01111111, 8'b00000001);   // the carry stops before bit 7
        check(8'b10000000, 8'b10000000);   // carry out of bit 7 only
        if (!$test$plusargs("named_only"))
            for (i = 0; i < (1 << 16); i = i + 1)
                check(i[7:0], i[15:8]);
        err = err_rca + err_cla + err_rcalp + err_clalp;
        $display("SIM ils_adders: %0d vectors (rca %0d errors, cla %0d, rcalp %0d, clalp %0d), %0d errors",
                 n, err_rca, err_cla, err_rcalp, err_clalp, err);
        $finish;
    end
endmodule
