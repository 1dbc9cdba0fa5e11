*SPEF "IEEE 1481-1998"
*DESIGN "strong_oai211xp5_sl_tail"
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

*D_NET n1 12
*CONN
*I u1:Y O
*I u2:A1 I
*CAP
1 u1:Y 0.23
2 n1:1 1.2
3 n1:2 5.4
4 n1:3 4.9
5 u2:A1 0.27
*RES
1 u1:Y n1:1 1.05
2 n1:1 n1:2 29.8
3 n1:2 n1:3 8.19
4 n1:3 u2:A1 1.17
*END
