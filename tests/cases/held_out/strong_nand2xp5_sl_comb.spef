*SPEF "IEEE 1481-1998"
*DESIGN "strong_nand2xp5_sl_comb"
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

*D_NET n1 7.73
*CONN
*I u1:Y O
*I u2:A2 I
*I u3:A2 I
*CAP
1 u1:Y 0.44
2 n1:1 0.51
3 n1:2 0.61
4 n1:3 0.59
5 n1:4 0.51
6 n1:5 0.92
7 n1:6 1.2
8 n1:7 1.2
9 n1:8 0.88
10 u2:A2 0.41
11 u3:A2 0.46
*RES
1 u1:Y n1:1 6.14
2 n1:1 n1:2 6.15
3 n1:2 n1:3 6.11
4 n1:3 n1:4 6.86
5 n1:1 n1:5 3.45
6 n1:2 n1:6 2.74
7 n1:3 n1:7 3.28
8 n1:4 n1:8 2.84
9 n1:4 u2:A2 4.58
10 n1:8 u3:A2 2.46
*END
