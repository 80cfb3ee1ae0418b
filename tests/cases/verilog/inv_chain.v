// Hand-written test design for the SDF check
// -----------------------------------------------------------------------------
// inv_chain.v
// Inverter driving two inverters
// -----------------------------------------------------------------------------
module inv_chain (a, y, z);
    input  a;
    output y, z;
    wire   n1;

    sky130_fd_sc_hd__inv_1 u1 (.A(a),  .Y(n1));
    sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));
    sky130_fd_sc_hd__inv_1 u3 (.A(n1), .Y(z));
endmodule
