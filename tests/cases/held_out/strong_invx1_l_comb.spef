*SPEF "IEEE 1481-1998"
*DESIGN "strong_invx1_l_comb"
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

*D_NET n1 17.21
*CONN
*I u1:Y O
*I u2:B2 I
*I u3:B I
*CAP
1 u1:Y 0.45
2 n1:1 1.4
3 n1:2 1.3
4 n1:3 1.3
5 n1:4 1.3
6 n1:5 3.1
7 n1:6 2.7
8 n1:7 2.5
9 n1:8 2.7
10 u2:B2 0.26
11 u3:B 0.2
*RES
1 u1:Y n1:1 5.8
2 n1:1 n1:2 5.09
3 n1:2 n1:3 5.92
4 n1:3 n1:4 5.39
5 n1:1 n1:5 2.72
6 n1:2 n1:6 2.97
7 n1:3 n1:7 2.3
8 n1:4 n1:8 3.07
9 n1:4 u2:B2 3.45
10 n1:8 u3:B 2.02
*END
