// Gate-level testbench of the routed ils_tally (checks/block_check.sh sim):
// every input vector (2^14), each output against its function written here.
// Prints "SIM ils_tally: N vectors, E errors".
`timescale 1ns / 1ps
module tb;
    reg  [3:0] a, b;
    reg        ci;
    reg  [4:0] v;
    wire [4:0] sum;
    wire [3:0] vote;
    wire       maj, any2, wake, lo2;
    integer n = 0, err = 0, i, k, ones5, ones4, ones3;
    ils_tally dut (.a(a), .b(b), .ci(ci), .v(v), .sum(sum), .vote(vote),
        .maj(maj), .any2(any2), .wake(wake), .lo2(lo2));
    reg [12:0] want, got;
    reg [3:0] wv;
    initial begin
        for (i = 0; i < 16384; i = i + 1) begin
            {v, ci, b, a} = i[13:0];
            #20;
            ones5 = v[0] + v[1] + v[2] + v[3] + v[4];
            ones4 = v[0] + v[1] + v[2] + v[3];
            ones3 = v[0] + v[1] + v[2];
            for (k = 0; k < 4; k = k + 1)
                wv[k] = (a[k] + b[k] + v[k]) >= 2;
            want = {{1'b0, a} + b + ci, wv, ones5 >= 3, ones4 >= 2, 2 * v[4] + v[0] + v[1] >= 2, ones3 < 2};
            got  = {sum, vote, maj, any2, wake, lo2};
            n = n + 1;
            if (got !== want) begin
                err = err + 1;
                if (err <= 5) $display("MISMATCH a=%b b=%b ci=%b v=%b: got %b want %b", a, b, ci, v, got, want);
            end
        end
        $display("SIM ils_tally: %0d vectors, %0d errors", n, err);
        $finish;
    end
endmodule
