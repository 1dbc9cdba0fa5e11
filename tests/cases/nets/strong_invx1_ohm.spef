*SPEF "IEEE 1481-1998"
*DESIGN "strong_invx1_ohm"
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

*D_NET n1 20.5
*CONN
*I u1:Y O
*I u2:B I
*CAP
1 u1:Y 0.5
2 n1:1 5
3 n1:2 5
4 n1:3 5
5 u2:B 5
*RES
1 u1:Y n1:1 2500
2 n1:1 n1:2 2500
3 n1:2 n1:3 2500
4 n1:3 u2:B 2500
*END
