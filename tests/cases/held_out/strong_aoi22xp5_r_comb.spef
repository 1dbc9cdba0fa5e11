*SPEF "IEEE 1481-1998"
*DESIGN "strong_aoi22xp5_r_comb"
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

*D_NET n1 3.64
*CONN
*I u1:Y O
*I u2:A I
*I u3:C I
*CAP
1 u1:Y 0.41
2 n1:1 0.31
3 n1:2 0.24
4 n1:3 0.25
5 n1:4 0.67
6 n1:5 0.65
7 n1:6 0.51
8 u2:A 0.4
9 u3:C 0.2
*RES
1 u1:Y n1:1 9280
2 n1:1 n1:2 9980
3 n1:2 n1:3 9480
4 n1:1 n1:4 5140
5 n1:2 n1:5 4420
6 n1:3 n1:6 5170
7 n1:3 u2:A 8560
8 n1:6 u3:C 3680
*END
