*SPEF "IEEE 1481-1998"
*DESIGN "moderate_invx1_sl_rise_fall"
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

*D_NET n1 3.4
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 0.4
2 n1:1 0.5
3 n1:2 2.2
4 u2:A 0.3
*RES
1 u1:Y n1:1 0.877
2 n1:1 n1:2 5.7
3 n1:2 u2:A 0.658
*END
