// -----------------------------------------------------------------------------
// mapping.v
// Small combinational design for library mapping
// -----------------------------------------------------------------------------
module mapping_small (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    input  wire       select,
    input  wire [2:0] c,
    output wire [3:0] sum,
    output wire       carry_out,
    output wire       chosen,
    output wire       aoi
);

    // 4-bit adder
    assign {carry_out, sum} = a + b + carry_in;

    // 2:1 mux
    assign chosen = select ? a[0] : b[0];

    // and-or-invert
    assign aoi = ~((c[0] & c[1]) | c[2]);

endmodule
