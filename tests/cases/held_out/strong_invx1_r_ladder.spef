*SPEF "IEEE 1481-1998"
*DESIGN "strong_invx1_r_ladder"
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

*D_NET n1 14.45
*CONN
*I u1:Y O
*I u2:B I
*CAP
1 u1:Y 0.45
2 n1:1 0.9
3 n1:2 0.9
4 n1:3 0.9
5 n1:4 0.9
6 n1:5 0.9
7 n1:6 0.9
8 n1:7 0.9
9 n1:8 0.9
10 n1:9 0.9
11 n1:10 0.9
12 n1:11 0.9
13 n1:12 0.9
14 n1:13 0.9
15 n1:14 0.9
16 n1:15 0.9
17 n1:16 0.45
18 u2:B 0.05
*RES
1 u1:Y n1:1 1.91
2 n1:1 n1:2 1.91
3 n1:2 n1:3 1.91
4 n1:3 n1:4 1.91
5 n1:4 n1:5 1.91
6 n1:5 n1:6 1.91
7 n1:6 n1:7 1.91
8 n1:7 n1:8 1.91
9 n1:8 n1:9 1.91
10 n1:9 n1:10 1.91
11 n1:10 n1:11 1.91
12 n1:11 n1:12 1.91
13 n1:12 n1:13 1.91
14 n1:13 n1:14 1.91
15 n1:14 n1:15 1.91
16 n1:15 n1:16 1.91
17 n1:16 u2:B 0.0955
*END
