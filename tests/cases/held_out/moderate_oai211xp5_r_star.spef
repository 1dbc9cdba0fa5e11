*SPEF "IEEE 1481-1998"
*DESIGN "moderate_oai211xp5_r_star"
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

*D_NET n1 7.91
*CONN
*I u1:Y O
*I u2:C I
*I u3:B2 I
*I u4:B I
*CAP
1 u1:Y 0.48
2 n1:1 1
3 n1:2 2.2
4 u2:C 0.3
5 n1:3 1.4
6 u3:B2 0.19
7 n1:4 2
8 u4:B 0.34
*RES
1 u1:Y n1:1 9.91
2 n1:1 n1:2 7.92
3 n1:2 u2:C 3.24
4 n1:1 n1:3 14.1
5 n1:3 u3:B2 2.17
6 n1:1 n1:4 15.8
7 n1:4 u4:B 4.14
*END
