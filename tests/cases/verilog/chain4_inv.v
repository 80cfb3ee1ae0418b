// -----------------------------------------------------------------------------
// chain4_inv.v
// Four inv_1 in a row
// -----------------------------------------------------------------------------
module chain4_inv (
    input  wire a,
    output wire y
);

    wire n1, n2, n3;
    sky130_fd_sc_hd__inv_1 u_1 (.A(a),  .Y(n1));
    sky130_fd_sc_hd__inv_1 u_2 (.A(n1), .Y(n2));
    sky130_fd_sc_hd__inv_1 u_3 (.A(n2), .Y(n3));
    sky130_fd_sc_hd__inv_1 u_4 (.A(n3), .Y(y));

endmodule
