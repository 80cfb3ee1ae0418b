// -----------------------------------------------------------------------------
// sdf_a21oi_inv.v
// One a21oi_1 with every pin a port, and an inverter on its output
// -----------------------------------------------------------------------------
// Self-written test design for the SDF check on tests/cases/liberty/sdf_a21oi.lib.
module sdf_a21oi_inv (a1, a2, b1, y, z);
    input  a1, a2, b1;
    output y, z;

    sky130_fd_sc_hd__a21oi_1 u_a21oi (.A1(a1), .A2(a2), .B1(b1), .Y(y));
    sky130_fd_sc_hd__inv_1   u_inv   (.A(y), .Y(z));
endmodule
