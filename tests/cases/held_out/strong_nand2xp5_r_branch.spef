*SPEF "IEEE 1481-1998"
*DESIGN "strong_nand2xp5_r_branch"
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

*D_NET n1 5.47
*CONN
*I u1:Y O
*I u2:B2 I
*I u3:A I
*I u4:C I
*CAP
1 u1:Y 0.28
2 n1:1 1.3
3 n1:2 1.3
4 u2:B2 0.31
5 n1:3 0.96
6 u3:A 0.24
7 n1:4 0.76
8 u4:C 0.32
*RES
1 u1:Y n1:1 22.6
2 n1:1 n1:2 3.56
3 n1:2 u2:B2 2.18
4 n1:1 n1:3 5.23
5 n1:3 u3:A 2.17
6 n1:1 n1:4 3.87
7 n1:4 u4:C 1.35
*END
