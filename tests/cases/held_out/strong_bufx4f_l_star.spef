*SPEF "IEEE 1481-1998"
*DESIGN "strong_bufx4f_l_star"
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

*D_NET n1 57.9
*CONN
*I u1:Y O
*I u2:C I
*I u3:A2 I
*I u4:C I
*I u5:B I
*CAP
1 u1:Y 0.46
2 n1:1 6.5
3 n1:2 15
4 u2:C 0.36
5 n1:3 9.9
6 u3:A2 0.25
7 n1:4 8.9
8 u4:C 0.21
9 n1:5 16
10 u5:B 0.32
*RES
1 u1:Y n1:1 2.56
2 n1:1 n1:2 1.06
3 n1:2 u2:C 0.132
4 n1:1 n1:3 1.85
5 n1:3 u3:A2 0.371
6 n1:1 n1:4 0.793
7 n1:4 u4:C 0.107
8 n1:1 n1:5 1.16
9 n1:5 u5:B 0.581
*END
