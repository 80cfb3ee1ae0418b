// Hand-written test parasitics for the SDF check: every value in it is made up.
*SPEF "IEEE 1481-1998"
*DESIGN "inv_chain"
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
y O
z O

*D_NET a 2.0
*CONN
*P a I
*I u1:A I
*CAP
1 a:1 1.0
2 a:2 1.0
*RES
1 a a:1 100
2 a:1 a:2 400
3 a:2 u1:A 100
*END

*D_NET n1 3.0
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*CAP
1 n1:1 1.5
2 n1:2 1.5
*RES
1 u1:Y n1:1 150
2 n1:1 u2:A 50
3 n1:1 n1:2 300
4 n1:2 u3:A 50
*END
