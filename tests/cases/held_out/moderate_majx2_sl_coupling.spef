*SPEF "IEEE 1481-1998"
*DESIGN "moderate_majx2_sl_coupling"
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

*D_NET n1 8.1
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*CAP
1 u1:Y 0.5
2 n1:1 2.4
3 n1:2 2
4 u2:A 0.3
5 n1:3 1.2
6 u3:A 0.2
7 n1:1 n2:1 0.6
8 n1:2 n2:2 0.9
*RES
1 u1:Y n1:1 0.663
2 n1:1 n1:2 1.03
3 n1:2 u2:A 0.221
4 n1:2 n1:3 0.59
5 n1:3 u3:A 0.295
*END

*D_NET n2 4.5
*CONN
*I u4:Y O
*I u5:B I
*CAP
1 u4:Y 0.3
2 n2:1 1.1
3 n2:2 1.4
4 u5:B 0.2
5 n2:1 n1:1 0.6
6 n2:2 n1:2 0.9
*RES
1 u4:Y n2:1 4.04
2 n2:1 n2:2 5.39
3 n2:2 u5:B 1.68
*END
