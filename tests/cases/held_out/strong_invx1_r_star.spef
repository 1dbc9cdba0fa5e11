*SPEF "IEEE 1481-1998"
*DESIGN "strong_invx1_r_star"
*DATE "none"
*VENDOR "workingload"
*PROGRAM "tests/cases/held_out"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET n1 4.4
*CONN
*I u1:Y O
*I u2:A I
*I u3:B I
*I u4:A I
*CAP
1 u1:Y 0.47
2 n1:1 0.36
3 n1:2 1
4 u2:A 0.28
5 n1:3 0.88
6 u3:B 0.41
7 n1:4 0.65
8 u4:A 0.35
*RES
1 u1:Y n1:1 10.6
2 n1:1 n1:2 16.2
3 n1:2 u2:A 5.16
4 n1:1 n1:3 10.4
5 n1:3 u3:B 3.5
6 n1:1 n1:4 8.56
7 n1:4 u4:A 1.02
*END
