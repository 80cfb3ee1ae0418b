// -----------------------------------------------------------------------------
// paths.v
// Full-adder and mux chains on the ten-cell library
// -----------------------------------------------------------------------------
// Self-written input of the timed path check, not taken from elsewhere. Every
// instance is a cell of the ten-cell library, connected by pin name.
module paths (
    input  wire cin,
    input  wire a0, b0,
    input  wire a1, b1,
    input  wire a2, b2,
    input  wire a3, b3,
    input  wire din, en, hold,
    input  wire d1, sel1,
    input  wire d2, sel2,
    input  wire d3, sel3,
    input  wire d4, sel4,
    output wire sum0, sum1, sum2, sum3,
    output wire cout, parity, zero0, mout
);

    // -- 4-bit ripple-carry adder ----------------------------------------------
    // The carry runs through the COUT of four fa_1 and leaves through an
    // inverter pair and a buffer. The parity of two inner carries and a NOR
    // of the lowest bit load the chain.

    wire c1, c2, c3, c4, c4n, c4b;
    sky130_fd_sc_hd__fa_1     u_fa0    (.A(a0), .B(b0), .CIN(cin), .COUT(c1), .SUM(sum0));
    sky130_fd_sc_hd__fa_1     u_fa1    (.A(a1), .B(b1), .CIN(c1), .COUT(c2), .SUM(sum1));
    sky130_fd_sc_hd__fa_1     u_fa2    (.A(a2), .B(b2), .CIN(c2), .COUT(c3), .SUM(sum2));
    sky130_fd_sc_hd__fa_1     u_fa3    (.A(a3), .B(b3), .CIN(c3), .COUT(c4), .SUM(sum3));
    sky130_fd_sc_hd__clkinv_8 u_c4n    (.A(c4), .Y(c4n));
    sky130_fd_sc_hd__inv_1    u_c4b    (.A(c4n), .Y(c4b));
    sky130_fd_sc_hd__buf_1    u_cout   (.A(c4b), .X(cout));
    sky130_fd_sc_hd__xnor2_1  u_parity (.A(c2), .B(c3), .Y(parity));
    sky130_fd_sc_hd__nor2_1   u_zero0  (.A(a0), .B(b0), .Y(zero0));

    // -- Mux chain --------------------------------------------------------------
    // Each mux2i_1 stage inverts m(k-1) while sel(k) is low and d(k) while it
    // is high. The chain ends in a NAND, an a21oi and a nand3b_4 gated by en
    // and hold.

    wire m0, m1, m2, m3, m4, mg, mh;
    sky130_fd_sc_hd__buf_1    u_m0     (.A(din), .X(m0));
    sky130_fd_sc_hd__mux2i_1  u_m1     (.A0(m0), .A1(d1), .S(sel1), .Y(m1));
    sky130_fd_sc_hd__mux2i_1  u_m2     (.A0(m1), .A1(d2), .S(sel2), .Y(m2));
    sky130_fd_sc_hd__mux2i_1  u_m3     (.A0(m2), .A1(d3), .S(sel3), .Y(m3));
    sky130_fd_sc_hd__mux2i_1  u_m4     (.A0(m3), .A1(d4), .S(sel4), .Y(m4));
    sky130_fd_sc_hd__nand2_1  u_mg     (.A(m4), .B(en), .Y(mg));
    sky130_fd_sc_hd__a21oi_1  u_mh     (.A1(mg), .A2(en), .B1(hold), .Y(mh));
    sky130_fd_sc_hd__nand3b_4 u_mout   (.A_N(hold), .B(mh), .C(en), .Y(mout));

endmodule
