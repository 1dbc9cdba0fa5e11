*SPEF "IEEE 1481-1998"
*DESIGN "strong_invx1_sl_ladder"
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

*D_NET n1 0.0145
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*CAP
1 u1:Y 0.0009
2 n1:1 0.0018
3 n1:2 0.0018
4 n1:3 0.0018
5 n1:4 0.0018
6 n1:5 0.0018
7 n1:6 0.0018
8 n1:7 0.0018
9 n1:8 0.0009
10 u2:A 0.00005
11 u3:A 0.00005
*RES
1 u1:Y n1:1 3.73
2 n1:1 n1:2 3.73
3 n1:2 n1:3 3.73
4 n1:3 n1:4 3.73
5 n1:4 n1:5 3.73
6 n1:5 n1:6 3.73
7 n1:6 n1:7 3.73
8 n1:7 n1:8 3.73
9 n1:8 u2:A 0.187
10 n1:8 u3:A 0.187
*END
