*SPEF "IEEE 1481-1998"
*DESIGN "strong_aoi22xp5_l_line"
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

*D_NET n1 10.23
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 0.47
2 n1:1 1.3
3 n1:2 1.3
4 n1:3 1.3
5 n1:4 1.5
6 n1:5 1.4
7 n1:6 1.4
8 n1:7 1.4
9 u2:A 0.16
*RES
1 u1:Y n1:1 6.91
2 n1:1 n1:2 7.24
3 n1:2 n1:3 8.09
4 n1:3 n1:4 6.91
5 n1:4 n1:5 8.02
6 n1:5 n1:6 8.11
7 n1:6 n1:7 8.24
8 n1:7 u2:A 3.4
*END
