*SPEF "IEEE 1481-1998"
*DESIGN "moderate_aoi22xp5_l_tree"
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

*D_NET n1 4.92
*CONN
*I u1:Y O
*I u2:A1 I
*I u3:A I
*I u4:B I
*I u5:C I
*CAP
1 u1:Y 0.4
2 n1:1 0.98
3 n1:2 0.74
4 n1:3 0.48
5 u2:A1 0.49
6 u3:A 0.26
7 n1:4 1
8 u4:B 0.21
9 u5:C 0.36
*RES
1 u1:Y n1:1 3.76
2 n1:1 n1:2 1.69
3 n1:1 n1:3 0.998
4 n1:2 u2:A1 0.544
5 n1:2 u3:A 0.595
6 n1:3 n1:4 1.82
7 n1:4 u4:B 1.57
8 n1:4 u5:C 1.76
*END
