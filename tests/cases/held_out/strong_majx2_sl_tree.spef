*SPEF "IEEE 1481-1998"
*DESIGN "strong_majx2_sl_tree"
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

*D_NET n1 14.1
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*I u4:A1 I
*I u5:A I
*CAP
1 u1:Y 0.5
2 n1:1 3
3 n1:2 2.5
4 n1:3 2.5
5 u2:A 0.3
6 u3:A 0.3
7 n1:4 4
8 u4:A1 0.4
9 u5:A 0.6
*RES
1 u1:Y n1:1 3.02
2 n1:1 n1:2 2.26
3 n1:1 n1:3 1.51
4 n1:2 u2:A 0.906
5 n1:2 u3:A 1.36
6 n1:3 n1:4 3.77
7 n1:4 u4:A1 0.604
8 n1:4 u5:A 1.81
*END
