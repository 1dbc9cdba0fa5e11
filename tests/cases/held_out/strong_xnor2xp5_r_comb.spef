*SPEF "IEEE 1481-1998"
*DESIGN "strong_xnor2xp5_r_comb"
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

*D_NET n1 7.6
*CONN
*I u1:Y O
*I u2:B I
*I u3:A I
*CAP
1 u1:Y 0.3
2 n1:1 0.6
3 n1:2 0.6
4 n1:3 0.6
5 n1:4 0.6
6 n1:5 1.1
7 n1:6 1.1
8 n1:7 1.1
9 n1:8 1.1
10 u2:B 0.2
11 u3:A 0.3
*RES
1 u1:Y n1:1 8.57
2 n1:1 n1:2 8.57
3 n1:2 n1:3 8.57
4 n1:3 n1:4 8.57
5 n1:1 n1:5 4.28
6 n1:2 n1:6 4.28
7 n1:3 n1:7 4.28
8 n1:4 n1:8 4.28
9 n1:4 u2:B 6.85
10 n1:8 u3:A 2.57
*END
