*SPEF "IEEE 1481-1998"
*DESIGN "strong_oai211xp5_l_branch"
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

*D_NET n1 6.11
*CONN
*I u1:Y O
*I u2:A I
*I u3:A1 I
*CAP
1 u1:Y 0.58
2 n1:1 1.3
3 n1:2 1.2
4 u2:A 0.37
5 n1:3 2.3
6 u3:A1 0.36
*RES
1 u1:Y n1:1 24.7
2 n1:1 n1:2 12.5
3 n1:2 u2:A 3.45
4 n1:1 n1:3 10.4
5 n1:3 u3:A1 3.18
*END
