// Hand-written test parasitics for the SDF check: every value in it is made up.
*SPEF "IEEE 1481-1998"
*DESIGN "sdf_small"
*DATE "none"
*VENDOR "none"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
a I
b I
c I
d I
y O
z O

*D_NET a 1.0
*CONN
*P a I
*I u_buf:A I
*CAP
1 a:1 1.0
*RES
1 a a:1 40
2 a:1 u_buf:A 40
*END

*D_NET n1 4.0
*CONN
*I u_buf:X O
*I u_inv:A I
*CAP
1 n1:1 2.0
2 n1:2 2.0
*RES
1 u_buf:X n1:1 50
2 n1:1 n1:2 200
3 n1:2 u_inv:A 50
*END

*D_NET n2 9.0
*CONN
*I u_inv:Y O
*I u_nand2:A I
*I u_a21oi:A1 I
*I u_nand3b:C I
*CAP
1 n2:1 3.0
2 n2:2 3.0
3 n2:3 3.0
*RES
1 u_inv:Y n2:1 100
2 n2:1 n2:2 300
3 n2:2 u_nand2:A 20
4 n2:2 n2:3 300
5 n2:3 u_a21oi:A1 20
6 n2:3 u_nand3b:C 20
*END

*D_NET n3 2.0
*CONN
*I u_nand2:Y O
*I u_a21oi:B1 I
*CAP
1 n3:1 2.0
*RES
1 u_nand2:Y n3:1 80
2 n3:1 u_a21oi:B1 80
*END

*D_NET n4 5.0
*CONN
*I u_a21oi:Y O
*I u_nand3b:B I
*I u_out:A I
*CAP
1 n4:1 2.5
2 n4:2 2.5
*RES
1 u_a21oi:Y n4:1 120
2 n4:1 u_nand3b:B 60
3 n4:1 n4:2 150
4 n4:2 u_out:A 30
*END
