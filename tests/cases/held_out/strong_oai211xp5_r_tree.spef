*SPEF "IEEE 1481-1998"
*DESIGN "strong_oai211xp5_r_tree"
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

*D_NET n1 4.57
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*I u4:A I
*CAP
1 u1:Y 0.48
2 n1:1 0.84
3 n1:2 0.69
4 n1:3 0.79
5 u2:A 0.21
6 n1:4 0.93
7 u3:A 0.16
8 u4:A 0.47
*RES
1 u1:Y n1:1 30.2
2 n1:1 n1:2 6.32
3 n1:1 n1:3 3.37
4 n1:2 u2:A 1.32
5 n1:3 n1:4 5.82
6 n1:4 u3:A 2.49
7 n1:4 u4:A 2.46
*END
