*SPEF "IEEE 1481-1998"
*DESIGN "strong_majx2_r_line"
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

*D_NET n1 8.7
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 0.4
2 n1:1 1.3
3 n1:2 1.3
4 n1:3 1.3
5 n1:4 1.3
6 n1:5 1.3
7 n1:6 1.3
8 u2:A 0.5
*RES
1 u1:Y n1:1 3160
2 n1:1 n1:2 3160
3 n1:2 n1:3 3160
4 n1:3 n1:4 3160
5 n1:4 n1:5 3160
6 n1:5 n1:6 3160
7 n1:6 u2:A 631
*END
