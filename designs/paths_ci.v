// -----------------------------------------------------------------------------
// paths_ci.v
// Adder and mux chain on the CI sample cells
// -----------------------------------------------------------------------------
// Self-written input of the timed path check, not taken from elsewhere. Every
// instance is a cell of the CI sample, connected by pin name.
module paths_ci (
    input  wire cin,
    input  wire a0, b0,
    input  wire a1, b1,
    input  wire a2, b2,
    input  wire a3, b3,
    input  wire din, en,
    input  wire d1, sel1,
    input  wire d2, sel2,
    input  wire d3, sel3,
    input  wire d4, sel4,
    output wire sum0, sum1, sum2, sum3,
    output wire cout, mout
);

    // -- 4-bit ripple-carry adder ----------------------------------------------
    // g = a & b and p = a | b come from NANDs, the carry passes an a21oi and an
    // inverter per bit, and the sum is two XORs of four NANDs each.

    // bit 0
    wire gn0, g0, an0, bn0, p0, cn0, c1;
    wire xa0, xb0, x0, sn0, sa0, sb0;
    sky130_fd_sc_hd__nand2_1  u_gn0   (.A(a0), .B(b0), .Y(gn0));
    sky130_fd_sc_hd__inv_1    u_g0    (.A(gn0), .Y(g0));
    sky130_fd_sc_hd__inv_1    u_an0   (.A(a0), .Y(an0));
    sky130_fd_sc_hd__inv_1    u_bn0   (.A(b0), .Y(bn0));
    sky130_fd_sc_hd__nand2_1  u_p0    (.A(an0), .B(bn0), .Y(p0));
    sky130_fd_sc_hd__a21oi_1  u_cn0   (.A1(cin), .A2(p0), .B1(g0), .Y(cn0));
    sky130_fd_sc_hd__inv_1    u_c0    (.A(cn0), .Y(c1));
    sky130_fd_sc_hd__nand2_1  u_xa0   (.A(a0), .B(gn0), .Y(xa0));
    sky130_fd_sc_hd__nand2_1  u_xb0   (.A(b0), .B(gn0), .Y(xb0));
    sky130_fd_sc_hd__nand2_1  u_x0    (.A(xa0), .B(xb0), .Y(x0));
    sky130_fd_sc_hd__nand2_1  u_sn0   (.A(x0), .B(cin), .Y(sn0));
    sky130_fd_sc_hd__nand2_1  u_sa0   (.A(x0), .B(sn0), .Y(sa0));
    sky130_fd_sc_hd__nand2_1  u_sb0   (.A(cin), .B(sn0), .Y(sb0));
    sky130_fd_sc_hd__nand2_1  u_sum0  (.A(sa0), .B(sb0), .Y(sum0));

    // bit 1
    wire gn1, g1, an1, bn1, p1, cn1, c2;
    wire xa1, xb1, x1, sn1, sa1, sb1;
    sky130_fd_sc_hd__nand2_1  u_gn1   (.A(a1), .B(b1), .Y(gn1));
    sky130_fd_sc_hd__inv_1    u_g1    (.A(gn1), .Y(g1));
    sky130_fd_sc_hd__inv_1    u_an1   (.A(a1), .Y(an1));
    sky130_fd_sc_hd__inv_1    u_bn1   (.A(b1), .Y(bn1));
    sky130_fd_sc_hd__nand2_1  u_p1    (.A(an1), .B(bn1), .Y(p1));
    sky130_fd_sc_hd__a21oi_1  u_cn1   (.A1(c1), .A2(p1), .B1(g1), .Y(cn1));
    sky130_fd_sc_hd__inv_1    u_c1    (.A(cn1), .Y(c2));
    sky130_fd_sc_hd__nand2_1  u_xa1   (.A(a1), .B(gn1), .Y(xa1));
    sky130_fd_sc_hd__nand2_1  u_xb1   (.A(b1), .B(gn1), .Y(xb1));
    sky130_fd_sc_hd__nand2_1  u_x1    (.A(xa1), .B(xb1), .Y(x1));
    sky130_fd_sc_hd__nand2_1  u_sn1   (.A(x1), .B(c1), .Y(sn1));
    sky130_fd_sc_hd__nand2_1  u_sa1   (.A(x1), .B(sn1), .Y(sa1));
    sky130_fd_sc_hd__nand2_1  u_sb1   (.A(c1), .B(sn1), .Y(sb1));
    sky130_fd_sc_hd__nand2_1  u_sum1  (.A(sa1), .B(sb1), .Y(sum1));

    // bit 2
    wire gn2, g2, an2, bn2, p2, cn2, c3;
    wire xa2, xb2, x2, sn2, sa2, sb2;
    sky130_fd_sc_hd__nand2_1  u_gn2   (.A(a2), .B(b2), .Y(gn2));
    sky130_fd_sc_hd__inv_1    u_g2    (.A(gn2), .Y(g2));
    sky130_fd_sc_hd__inv_1    u_an2   (.A(a2), .Y(an2));
    sky130_fd_sc_hd__inv_1    u_bn2   (.A(b2), .Y(bn2));
    sky130_fd_sc_hd__nand2_1  u_p2    (.A(an2), .B(bn2), .Y(p2));
    sky130_fd_sc_hd__a21oi_1  u_cn2   (.A1(c2), .A2(p2), .B1(g2), .Y(cn2));
    sky130_fd_sc_hd__inv_1    u_c2    (.A(cn2), .Y(c3));
    sky130_fd_sc_hd__nand2_1  u_xa2   (.A(a2), .B(gn2), .Y(xa2));
    sky130_fd_sc_hd__nand2_1  u_xb2   (.A(b2), .B(gn2), .Y(xb2));
    sky130_fd_sc_hd__nand2_1  u_x2    (.A(xa2), .B(xb2), .Y(x2));
    sky130_fd_sc_hd__nand2_1  u_sn2   (.A(x2), .B(c2), .Y(sn2));
    sky130_fd_sc_hd__nand2_1  u_sa2   (.A(x2), .B(sn2), .Y(sa2));
    sky130_fd_sc_hd__nand2_1  u_sb2   (.A(c2), .B(sn2), .Y(sb2));
    sky130_fd_sc_hd__nand2_1  u_sum2  (.A(sa2), .B(sb2), .Y(sum2));

    // bit 3
    wire gn3, g3, an3, bn3, p3, cn3, c4;
    wire xa3, xb3, x3, sn3, sa3, sb3;
    sky130_fd_sc_hd__nand2_1  u_gn3   (.A(a3), .B(b3), .Y(gn3));
    sky130_fd_sc_hd__inv_1    u_g3    (.A(gn3), .Y(g3));
    sky130_fd_sc_hd__inv_1    u_an3   (.A(a3), .Y(an3));
    sky130_fd_sc_hd__inv_1    u_bn3   (.A(b3), .Y(bn3));
    sky130_fd_sc_hd__nand2_1  u_p3    (.A(an3), .B(bn3), .Y(p3));
    sky130_fd_sc_hd__a21oi_1  u_cn3   (.A1(c3), .A2(p3), .B1(g3), .Y(cn3));
    sky130_fd_sc_hd__inv_1    u_c3    (.A(cn3), .Y(c4));
    sky130_fd_sc_hd__nand2_1  u_xa3   (.A(a3), .B(gn3), .Y(xa3));
    sky130_fd_sc_hd__nand2_1  u_xb3   (.A(b3), .B(gn3), .Y(xb3));
    sky130_fd_sc_hd__nand2_1  u_x3    (.A(xa3), .B(xb3), .Y(x3));
    sky130_fd_sc_hd__nand2_1  u_sn3   (.A(x3), .B(c3), .Y(sn3));
    sky130_fd_sc_hd__nand2_1  u_sa3   (.A(x3), .B(sn3), .Y(sa3));
    sky130_fd_sc_hd__nand2_1  u_sb3   (.A(c3), .B(sn3), .Y(sb3));
    sky130_fd_sc_hd__nand2_1  u_sum3  (.A(sa3), .B(sb3), .Y(sum3));

    sky130_fd_sc_hd__buf_1    u_cout  (.A(c4), .X(cout));

    // -- Mux chain --------------------------------------------------------------
    // Stage k passes m(k-1) while sel(k) is high, and d(k) while sel(k) is low
    // and en is high.

    wire m0, m1, m2, m3, m4;
    wire ma1, ma2, ma3, ma4, mb1, mb2, mb3, mb4;
    sky130_fd_sc_hd__buf_1    u_m0    (.A(din), .X(m0));
    sky130_fd_sc_hd__nand2_1  u_ma1   (.A(m0), .B(sel1), .Y(ma1));
    sky130_fd_sc_hd__nand3b_4 u_mb1   (.A_N(sel1), .B(d1), .C(en), .Y(mb1));
    sky130_fd_sc_hd__nand2_1  u_m1    (.A(ma1), .B(mb1), .Y(m1));
    sky130_fd_sc_hd__nand2_1  u_ma2   (.A(m1), .B(sel2), .Y(ma2));
    sky130_fd_sc_hd__nand3b_4 u_mb2   (.A_N(sel2), .B(d2), .C(en), .Y(mb2));
    sky130_fd_sc_hd__nand2_1  u_m2    (.A(ma2), .B(mb2), .Y(m2));
    sky130_fd_sc_hd__nand2_1  u_ma3   (.A(m2), .B(sel3), .Y(ma3));
    sky130_fd_sc_hd__nand3b_4 u_mb3   (.A_N(sel3), .B(d3), .C(en), .Y(mb3));
    sky130_fd_sc_hd__nand2_1  u_m3    (.A(ma3), .B(mb3), .Y(m3));
    sky130_fd_sc_hd__nand2_1  u_ma4   (.A(m3), .B(sel4), .Y(ma4));
    sky130_fd_sc_hd__nand3b_4 u_mb4   (.A_N(sel4), .B(d4), .C(en), .Y(mb4));
    sky130_fd_sc_hd__nand2_1  u_m4    (.A(ma4), .B(mb4), .Y(m4));
    sky130_fd_sc_hd__buf_1    u_mout  (.A(m4), .X(mout));

endmodule
