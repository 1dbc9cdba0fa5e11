*SPEF "IEEE 1481-1998"
*DESIGN "strong_bufx4f_sl_tree"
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

*D_NET n1 36.68
*CONN
*I u1:Y O
*I u2:B I
*I u3:A1 I
*I u4:B I
*I u5:B I
*CAP
1 u1:Y 0.34
2 n1:1 7.3
3 n1:2 9.8
4 n1:3 9
5 u2:B 0.37
6 u3:A1 0.29
7 n1:4 9
8 u4:B 0.32
9 u5:B 0.26
*RES
1 u1:Y n1:1 2280
2 n1:1 n1:2 272
3 n1:1 n1:3 338
4 n1:2 u2:B 131
5 n1:2 u3:A1 199
6 n1:3 n1:4 568
7 n1:4 u4:B 291
8 n1:4 u5:B 225
*END
