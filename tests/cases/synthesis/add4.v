// A 4-bit adder with carry in and out.
module add4 (input [3:0] a, b, input cin, output [3:0] s, output cout);
    assign {cout, s} = a + b + cin;
endmodule
