*SPEF "IEEE 1481-1998"
*DESIGN "strong_majx2_l_tail"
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

*D_NET n1 13.5
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 0.7
2 n1:1 0.9
3 n1:2 5.5
4 n1:3 6
5 u2:A 0.4
*RES
1 u1:Y n1:1 0.276
2 n1:1 n1:2 5.52
3 n1:2 n1:3 1.38
4 n1:3 u2:A 0.184
*END
