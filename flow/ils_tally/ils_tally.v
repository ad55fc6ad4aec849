// ils_tally: an always-on tally a sensor tile might keep, written as plain
// RTL with no cell named: Yosys and ABC choose every cell from the kit and
// ils_hd together, as in a user's design (README, "Using ils_hd in an ORFS
// sky130hd design"); the adder goes through lib/ils_hd_adders.v.
//   sum   a + b + ci                        (full adders: the adder map)
//   vote  bitwise majority of a, b, v[3:0]  (a triple-redundant word)
//   maj   at least 3 of the five flags v
//   any2  at least 2 of v[3:0]
//   wake  2 v[4] + v[0] + v[1] >= 2         (a weighted threshold)
//   lo2   fewer than 2 of v[2:0]            (an inverted majority)
`default_nettype none
module ils_tally (
    input  wire [3:0] a, b,
    input  wire       ci,
    input  wire [4:0] v,
    output wire [4:0] sum,
    output wire [3:0] vote,
    output wire       maj, any2, wake, lo2
);
    assign sum  = a + b + ci;
    assign vote = (a & b) | (a & v[3:0]) | (b & v[3:0]);
    assign maj  = (v[0] + v[1] + v[2] + v[3] + v[4]) >= 3;
    assign any2 = (v[0] + v[1] + v[2] + v[3]) >= 2;
    assign wake = v[4] | (v[0] & v[1]);
    assign lo2  = !((v[0] & v[1]) | (v[0] & v[2]) | (v[1] & v[2]));
endmodule
`default_nettype wire
