*SPEF "IEEE 1481-1998"
*DESIGN "moderate_bufx4f_coupling"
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

*D_NET n1 9.8
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 1
2 n1:1 3
3 n1:2 4
4 u2:A 0.5
5 n1:1 n2:1 0.8
6 n1:2 n2:2 0.5
*RES
1 u1:Y n1:1 0.6
2 n1:1 n1:2 0.8
3 n1:2 u2:A 0.4
*END

*D_NET n2 4
*CONN
*I u3:Y O
*I u4:A I
*CAP
1 u3:Y 0.3
2 n2:1 1
3 n2:2 1.2
4 u4:A 0.2
5 n2:1 n1:1 0.8
6 n2:2 n1:2 0.5
*RES
1 u3:Y n2:1 0.7
2 n2:1 n2:2 0.9
3 n2:2 u4:A 0.3
*END
