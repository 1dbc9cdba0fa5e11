*SPEF "IEEE 1481-1998"
*DESIGN "strong_nand2xp5_l_tree"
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

*D_NET n1 5.98
*CONN
*I u1:Y O
*I u2:A2 I
*I u3:B1 I
*I u4:A I
*CAP
1 u1:Y 0.37
2 n1:1 1.3
3 n1:2 1.1
4 n1:3 1
5 u2:A2 0.44
6 n1:4 0.94
7 u3:B1 0.4
8 u4:A 0.43
*RES
1 u1:Y n1:1 18.1
2 n1:1 n1:2 4
3 n1:1 n1:3 2.06
4 n1:2 u2:A2 2.17
5 n1:3 n1:4 4.42
6 n1:4 u3:B1 0.821
7 n1:4 u4:A 2.59
*END
