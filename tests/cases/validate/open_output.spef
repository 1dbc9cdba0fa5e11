*SPEF "IEEE 1481-1998"
*DESIGN "open_output"
*DATE "none"
*VENDOR "workingload"
*PROGRAM "tests/cases/validate"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET con 1.5
*CONN
*I u1:CON O
*I u2:A I
*CAP
1 u1:CON 0.5
2 u2:A 1
*RES
1 u1:CON u2:A 0.5
*END
