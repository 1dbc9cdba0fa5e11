*SPEF "IEEE 1481-1998"
*DESIGN "strong_xnor2xp5_l_branch"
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

*D_NET n1 7.6
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*CAP
1 u1:Y 0.3
2 n1:1 0.8
3 n1:2 2.6
4 u2:A 0.3
5 n1:3 3.1
6 u3:A 0.5
*RES
1 u1:Y n1:1 5.04
2 n1:1 n1:2 15.7
3 n1:2 u2:A 2.52
4 n1:1 n1:3 18.9
5 n1:3 u3:A 1.89
*END
