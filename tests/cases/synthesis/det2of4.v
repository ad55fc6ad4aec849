// A 2-of-4 detector: Y is 1 when at least 2 of the 4 flags are 1.
module det2of4 (input a, b, c, d, output y);
    wire [2:0] ones = a + b + c + d;
    assign y = ones >= 3'd2;
endmodule
