*SPEF "IEEE 1481-1998"
*DESIGN "moderate_xnor2xp5_r_tap"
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

*D_NET n1 3.5
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*CAP
1 u1:Y 0.4
2 n1:1 0.9
3 u2:A 0.2
4 n1:2 1
5 n1:3 0.8
6 u3:A 0.2
*RES
1 u1:Y n1:1 1.67
2 n1:1 u2:A 0.5
3 n1:1 n1:2 2.5
4 n1:2 n1:3 2.5
5 n1:3 u3:A 0.667
*END
