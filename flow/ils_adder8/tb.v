// Gate-level testbench of the routed ils_adder8 (checks/block_check.sh sim):
// every a, b and cin (2^17 vectors), named corner cases first.
// Prints "SIM ils_adder8: N vectors, E errors".
`timescale 1ns / 1ps
module tb;
    reg  [7:0] a, b;
    reg        cin;
    wire [7:0] s;
    wire       cout;
    integer n = 0, err = 0, i;
    ils_adder8 dut (.a(a), .b(b), .cin(cin), .s(s), .cout(cout));

    task check(input [7:0] ta, input [7:0] tb_, input tc);
        reg [8:0] want;
        begin
            a = ta; b = tb_; cin = tc;
            #20;
            want = ta + tb_ + tc;
            n = n + 1;
            if ({cout, s} !== want) begin
                err = err + 1;
                if (err <= 10)
                    $display("FAIL %b + %b + %b: got %b %b, want %b %b",
                             ta, tb_, tc, cout, s, want[8], want[7:0]);
            end
        end
    endtask

    initial begin
        check(8'b11111111, 8'b00000001, 1'b0);   // full carry ripple
        check(8'b11111111, 8'b00000000, 1'b1);   // ripple from cin
        check(8'b11111111, 8'b11111111, 1'b1);
        check(8'b00000000, 8'b00000000, 1'b0);
        check(8'b10101010, 8'b01010101, 1'b1);
        check(8'b10000000, 8'b10000000, 1'b0);   // carry out of bit 7 only
        for (i = 0; i < (1 << 17); i = i + 1)
            check(i[7:0], i[15:8], i[16]);
        $display("SIM ils_adder8: %0d vectors, %0d errors", n, err);
        $finish;
    end
endmodule
