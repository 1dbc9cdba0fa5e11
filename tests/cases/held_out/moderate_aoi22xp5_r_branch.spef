*SPEF "IEEE 1481-1998"
*DESIGN "moderate_aoi22xp5_r_branch"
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

*D_NET n1 11.63
*CONN
*I u1:Y O
*I u2:B1 I
*I u3:A2 I
*CAP
1 u1:Y 0.58
2 n1:1 2.5
3 n1:2 4.3
4 u2:B1 0.5
5 n1:3 3.3
6 u3:A2 0.45
*RES
1 u1:Y n1:1 6.34
2 n1:1 n1:2 2.73
3 n1:2 u2:B1 0.525
4 n1:1 n1:3 3.44
5 n1:3 u3:A2 0.914
*END
