// A weighted 3-of-5 vote: flag A counts twice, Y = [2a + b + c + d + e >= 3].
module wvote5 (input a, b, c, d, e, output y);
    wire [2:0] score = {a, 1'b0} + b + c + d + e;
    assign y = score >= 3'd3;
endmodule
