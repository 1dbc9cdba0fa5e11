*SPEF "IEEE 1481-1998"
*DESIGN "moderate_bufx4f_r_tree"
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

*D_NET n1 43.15
*CONN
*I u1:Y O
*I u2:A2 I
*I u3:A I
*I u4:B I
*I u5:A I
*CAP
1 u1:Y 0.22
2 n1:1 13
3 n1:2 8.1
4 n1:3 9.8
5 u2:A2 0.35
6 u3:A 0.16
7 n1:4 11
8 u4:B 0.2
9 u5:A 0.32
*RES
1 u1:Y n1:1 1.21
2 n1:1 n1:2 0.568
3 n1:1 n1:3 0.436
4 n1:2 u2:A2 0.191
5 n1:2 u3:A 0.255
6 n1:3 n1:4 0.77
7 n1:4 u4:B 0.222
8 n1:4 u5:A 0.226
*END
