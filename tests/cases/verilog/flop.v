// -----------------------------------------------------------------------------
// flop.v
// Registered inverter that abc cannot map
// -----------------------------------------------------------------------------
module flop_small (
    input  wire clock,
    input  wire d,
    output reg  q
);

    always @(posedge clock)
        q <= ~d;

endmodule
