*SPEF "IEEE 1481-1998"
*DESIGN "moderate_bufx4f_sl_ladder"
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

*D_NET n1 8.9
*CONN
*I u1:Y O
*I u2:A I
*I u3:B I
*CAP
1 u1:Y 1.1
2 n1:1 2.2
3 n1:2 2.2
4 n1:3 2.2
5 n1:4 1.1
6 u2:A 0.05
7 u3:B 0.05
*RES
1 u1:Y n1:1 0.737
2 n1:1 n1:2 0.737
3 n1:2 n1:3 0.737
4 n1:3 n1:4 0.737
5 n1:4 u2:A 0.0368
6 n1:1 u3:B 0.0368
*END
