// -----------------------------------------------------------------------------
// reconverge.v
// Both inputs of one NAND follow the same input
// -----------------------------------------------------------------------------
module reconverge (
    input  wire a, b,
    output wire y
);

    wire an, ab;
    sky130_fd_sc_hd__inv_1   u_an (.A(a), .Y(an));
    sky130_fd_sc_hd__nand2_1 u_ab (.A(a), .B(b), .Y(ab));
    sky130_fd_sc_hd__nand2_1 u_y  (.A(an), .B(ab), .Y(y));

endmodule
