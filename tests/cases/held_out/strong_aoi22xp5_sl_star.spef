*SPEF "IEEE 1481-1998"
*DESIGN "strong_aoi22xp5_sl_star"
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

*D_NET n1 0.01058
*CONN
*I u1:Y O
*I u2:A I
*I u3:A2 I
*I u4:B I
*CAP
1 u1:Y 0.00049
2 n1:1 0.00096
3 n1:2 0.0032
4 u2:A 0.00038
5 n1:3 0.0022
6 u3:A2 0.00047
7 n1:4 0.0026
8 u4:B 0.00028
*RES
1 u1:Y n1:1 16.7
2 n1:1 n1:2 8.28
3 n1:2 u2:A 2.54
4 n1:1 n1:3 14.7
5 n1:3 u3:A2 2.18
6 n1:1 n1:4 6.99
7 n1:4 u4:B 3.91
*END
