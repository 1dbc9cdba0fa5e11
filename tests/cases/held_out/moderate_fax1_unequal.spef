*SPEF "IEEE 1481-1998"
*DESIGN "moderate_fax1_unequal"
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

*D_NET n1 12.3
*CONN
*I u1:CON O
*I u2:A I
*I u3:C I
*CAP
1 u1:CON 0.6
2 n1:1 3.5
3 n1:2 3
4 u2:A 0.3
5 n1:3 4.5
6 u3:C 0.4
*RES
1 u1:CON n1:1 5.19
2 n1:1 n1:2 7.78
3 n1:2 u2:A 1.94
4 n1:1 n1:3 12.3
5 n1:3 u3:C 3.24
*END

*D_NET n2 1.3
*CONN
*I u1:SN O
*I u4:A I
*CAP
1 u1:SN 0.3
2 n2:1 0.8
3 u4:A 0.2
*RES
1 u1:SN n2:1 4
2 n2:1 u4:A 2.8
*END
