*SPEF "IEEE 1481-1998"
*DESIGN "strong_xnor2xp5_sl_line"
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

*D_NET n1 8.1
*CONN
*I u1:Y O
*I u2:B I
*I u3:B I
*I u4:A I
*CAP
1 u1:Y 0.2
2 n1:1 0.9
3 n1:2 0.9
4 n1:3 0.9
5 n1:4 0.9
6 n1:5 0.9
7 n1:6 0.9
8 n1:7 0.9
9 n1:8 0.9
10 u2:B 0.2
11 u3:B 0.2
12 u4:A 0.3
*RES
1 u1:Y n1:1 4.73
2 n1:1 n1:2 4.73
3 n1:2 n1:3 4.73
4 n1:3 n1:4 4.73
5 n1:4 n1:5 4.73
6 n1:5 n1:6 4.73
7 n1:6 n1:7 4.73
8 n1:7 n1:8 4.73
9 n1:8 u2:B 1.42
10 n1:8 u3:B 1.89
11 n1:8 u4:A 2.37
*END
