*SPEF "IEEE 1481-1998"
*DESIGN "moderate_xnor2xp5_l_units"
*DATE "none"
*VENDOR "workingload"
*PROGRAM "tests/cases/held_out"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 0.00465
*CONN
*I u1:Y O
*I u2:A2 I
*I u3:B I
*CAP
1 u1:Y 0.00025
2 n1:1 0.0013
3 n1:2 0.0007
4 u2:A2 0.00015
5 n1:3 0.0019
6 u3:B 0.00035
*RES
1 u1:Y n1:1 2110
2 n1:1 n1:2 3160
3 n1:2 u2:A2 703
4 n1:1 n1:3 7730
5 n1:3 u3:B 1760
*END
