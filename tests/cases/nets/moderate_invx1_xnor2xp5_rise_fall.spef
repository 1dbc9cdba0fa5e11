*SPEF "IEEE 1481-1998"
*DESIGN "moderate_invx1_xnor2xp5_rise_fall"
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

*D_NET n1 0.21
*CONN
*I u1:Y O
*I u2:B I
*I u3:B I
*I u4:B I
*CAP
1 u1:Y 0.05
2 n1:1 0.1
3 u2:B 0.02
4 u3:B 0.02
5 u4:B 0.02
*RES
1 u1:Y n1:1 3
2 n1:1 u2:B 0.5
3 n1:1 u3:B 0.5
4 n1:1 u4:B 0.5
*END
