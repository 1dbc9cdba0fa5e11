*SPEF "IEEE 1481-1998"
*DESIGN "strong_bufx4f_l_ladder"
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
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 44.9
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*CAP
1 u1:Y 1.4
2 n1:1 2.8
3 n1:2 2.8
4 n1:3 2.8
5 n1:4 2.8
6 n1:5 2.8
7 n1:6 2.8
8 n1:7 2.8
9 n1:8 2.8
10 n1:9 2.8
11 n1:10 2.8
12 n1:11 2.8
13 n1:12 2.8
14 n1:13 2.8
15 n1:14 2.8
16 n1:15 2.8
17 n1:16 1.4
18 u2:A 0.05
19 u3:A 0.05
*RES
1 u1:Y n1:1 473
2 n1:1 n1:2 473
3 n1:2 n1:3 473
4 n1:3 n1:4 473
5 n1:4 n1:5 473
6 n1:5 n1:6 473
7 n1:6 n1:7 473
8 n1:7 n1:8 473
9 n1:8 n1:9 473
10 n1:9 n1:10 473
11 n1:10 n1:11 473
12 n1:11 n1:12 473
13 n1:12 n1:13 473
14 n1:13 n1:14 473
15 n1:14 n1:15 473
16 n1:15 n1:16 473
17 n1:16 u2:A 23.7
18 n1:10 u3:A 23.7
*END
