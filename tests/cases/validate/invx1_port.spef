*SPEF "IEEE 1481-1998"
*DESIGN "invx1_port"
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
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
out O

*D_NET out 2.88
*CONN
*I u1:Y O
*P out O
*CAP
1 u1:Y 1.44
2 out 1.44
*RES
1 u1:Y out 1
*END
