*SPEF "IEEE 1481-1998"
*DESIGN "moderate_oai211xp5_sl_comb"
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

*D_NET n1 8.39
*CONN
*I u1:Y O
*I u2:A I
*I u3:B I
*CAP
1 u1:Y 0.28
2 n1:1 0.39
3 n1:2 0.58
4 n1:3 0.59
5 n1:4 0.63
6 n1:5 0.44
7 n1:6 1
8 n1:7 1.1
9 n1:8 0.95
10 n1:9 1.1
11 n1:10 0.86
12 u2:A 0.31
13 u3:B 0.16
*RES
1 u1:Y n1:1 2.31
2 n1:1 n1:2 2.26
3 n1:2 n1:3 2.31
4 n1:3 n1:4 2.61
5 n1:4 n1:5 2.3
6 n1:1 n1:6 1.27
7 n1:2 n1:7 1.07
8 n1:3 n1:8 1.27
9 n1:4 n1:9 1.17
10 n1:5 n1:10 1.22
11 n1:5 u2:A 1.76
12 n1:10 u3:B 0.601
*END
