// -----------------------------------------------------------------------------
// sdf_a21oi.v
// One a21oi_1 with every pin a port
// -----------------------------------------------------------------------------
// Self-written input of the SDF read-back bench: each state of B1 to Y is
// annotated from the SDF and held to its own table at the port's slew and load.
module sdf_a21oi (a1, a2, b1, y);
    input  a1, a2, b1;
    output y;

    sky130_fd_sc_hd__a21oi_1 u_a21oi (.A1(a1), .A2(a2), .B1(b1), .Y(y));
endmodule
