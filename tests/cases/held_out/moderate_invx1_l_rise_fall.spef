*SPEF "IEEE 1481-1998"
*DESIGN "moderate_invx1_l_rise_fall"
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

*D_NET n1 2.5
*CONN
*I u1:Y O
*I u2:A I
*I u3:C I
*CAP
1 u1:Y 0.2
2 n1:1 0.6
3 n1:2 0.6
4 n1:3 0.6
5 u2:A 0.2
6 u3:C 0.3
*RES
1 u1:Y n1:1 2.19
2 n1:1 n1:2 2.19
3 n1:2 n1:3 2.19
4 n1:3 u2:A 0.877
5 n1:3 u3:C 1.53
*END
