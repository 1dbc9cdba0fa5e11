*SPEF "IEEE 1481-1998"
*DESIGN "moderate_majx2_l_star"
*DATE "none"
*VENDOR "workingload"
*PROGRAM "tests/cases/held_out"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET n1 0.0073
*CONN
*I u1:Y O
*I u2:C I
*I u3:B I
*I u4:A I
*CAP
1 u1:Y 0.0008
2 n1:1 0.0016
3 n1:2 0.0011
4 u2:C 0.0002
5 n1:3 0.0022
6 u3:B 0.0003
7 n1:4 0.0009
8 u4:A 0.0002
*RES
1 u1:Y n1:1 1.97
2 n1:1 n1:2 4.21
3 n1:2 u2:C 1.12
4 n1:1 n1:3 6.74
5 n1:3 u3:B 0.842
6 n1:1 n1:4 3.09
7 n1:4 u4:A 2.25
*END
