*SPEF "IEEE 1481-1998"
*DESIGN "lumped_invx1_no_resistance"
*DATE "none"
*VENDOR "workingload"
*PROGRAM "tests/cases/nets"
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
*CAP
1 u1:Y 1.5
2 u2:A 1.0
*RES
1 u1:Y u2:A 0
*END
