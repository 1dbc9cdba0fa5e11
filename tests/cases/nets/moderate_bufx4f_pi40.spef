*SPEF "IEEE 1481-1998"
*DESIGN "moderate_bufx4f_pi40"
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

*PORTS
in I
out O

*D_NET out 41
*CONN
*I u1:Y O
*P out O
*CAP
1 u1:Y 1
2 out 40
*RES
1 u1:Y out 0.5
*END
