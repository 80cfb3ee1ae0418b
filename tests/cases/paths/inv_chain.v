// -----------------------------------------------------------------------------
// inv_chain.v
// Three inv_1 in a row, the middle net loaded twice
// -----------------------------------------------------------------------------
module inv_chain (
    input  wire a,
    output wire y, z
);

    wire n1, n2;
    sky130_fd_sc_hd__inv_1 u_1 (.A(a), .Y(n1));
    sky130_fd_sc_hd__inv_1 u_2 (.A(n1), .Y(n2));
    sky130_fd_sc_hd__inv_1 u_3 (.A(n2), .Y(y));
    sky130_fd_sc_hd__inv_1 u_4 (.A(n2), .Y(z));

endmodule
