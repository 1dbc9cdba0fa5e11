*SPEF "IEEE 1481-1998"
*DESIGN "lumped_bufx4f"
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

*D_NET n1 0.9
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 0.4
2 n1:1 0.3
3 u2:A 0.2
*RES
1 u1:Y n1:1 0.03
2 n1:1 u2:A 0.02
*END
