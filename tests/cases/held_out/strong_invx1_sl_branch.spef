*SPEF "IEEE 1481-1998"
*DESIGN "strong_invx1_sl_branch"
*DATE "none"
*VENDOR "workingload"
*PROGRAM "tests/cases/held_out"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 0.01074
*CONN
*I u1:Y O
*I u2:A I
*I u3:B I
*CAP
1 u1:Y 0.00033
2 n1:1 0.0027
3 n1:2 0.0038
4 u2:A 0.00021
5 n1:3 0.0033
6 u3:B 0.0004
*RES
1 u1:Y n1:1 7480
2 n1:1 n1:2 4770
3 n1:2 u2:A 2210
4 n1:1 n1:3 3890
5 n1:3 u3:B 635
*END
