// Hand-written test design for the SDF check
// -----------------------------------------------------------------------------
// sdf_small.v
// Five cells of the CI library in one cone
// -----------------------------------------------------------------------------
module sdf_small (a, b, c, d, y, z);
    input  a, b, c, d;
    output y, z;
    wire   n1, n2, n3, n4;

    sky130_fd_sc_hd__buf_1   u_buf   (.A(a),   .X(n1));
    sky130_fd_sc_hd__inv_1   u_inv   (.A(n1),  .Y(n2));
    sky130_fd_sc_hd__nand2_1 u_nand2 (.A(n2),  .B(b),   .Y(n3));
    sky130_fd_sc_hd__a21oi_1 u_a21oi (.A1(n2), .A2(c),  .B1(n3), .Y(n4));
    sky130_fd_sc_hd__nand3b_4 u_nand3b (.A_N(d), .B(n4), .C(n2), .Y(y));
    sky130_fd_sc_hd__inv_1   u_out   (.A(n4),  .Y(z));
endmodule
