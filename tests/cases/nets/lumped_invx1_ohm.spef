*SPEF "IEEE 1481-1998"
*DESIGN "lumped_invx1_ohm"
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
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 1.1
*CONN
*I u1:Y O
*I u2:A I
*I u3:B I
*CAP
1 u1:Y 0.3
2 n1:1 0.4
3 u2:A 0.2
4 u3:B 0.2
*RES
1 u1:Y n1:1 40
2 n1:1 u2:A 25
3 n1:1 u3:B 30
*END
