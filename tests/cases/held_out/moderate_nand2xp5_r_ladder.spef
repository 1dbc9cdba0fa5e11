*SPEF "IEEE 1481-1998"
*DESIGN "moderate_nand2xp5_r_ladder"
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

*D_NET n1 11.62
*CONN
*I u1:Y O
*I u2:B I
*I u3:A I
*CAP
1 u1:Y 0.36
2 n1:1 0.72
3 n1:2 0.72
4 n1:3 0.72
5 n1:4 0.72
6 n1:5 0.72
7 n1:6 0.72
8 n1:7 0.72
9 n1:8 0.72
10 n1:9 0.72
11 n1:10 0.72
12 n1:11 0.72
13 n1:12 0.72
14 n1:13 0.72
15 n1:14 0.72
16 n1:15 0.72
17 n1:16 0.36
18 u2:B 0.05
19 u3:A 0.05
*RES
1 u1:Y n1:1 0.906
2 n1:1 n1:2 0.906
3 n1:2 n1:3 0.906
4 n1:3 n1:4 0.906
5 n1:4 n1:5 0.906
6 n1:5 n1:6 0.906
7 n1:6 n1:7 0.906
8 n1:7 n1:8 0.906
9 n1:8 n1:9 0.906
10 n1:9 n1:10 0.906
11 n1:10 n1:11 0.906
12 n1:11 n1:12 0.906
13 n1:12 n1:13 0.906
14 n1:13 n1:14 0.906
15 n1:14 n1:15 0.906
16 n1:15 n1:16 0.906
17 n1:16 u2:B 0.0453
18 n1:6 u3:A 0.0453
*END
