*SPEF "IEEE 1481-1998"
*DESIGN "fax1_con_heavy"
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

*D_NET sn 2.5
*CONN
*I u1:SN O
*I u2:A I
*CAP
1 u1:SN 0.5
2 sn:1 1.5
3 u2:A 0.5
*RES
1 u1:SN sn:1 1
2 sn:1 u2:A 0.1
*END

*D_NET con 10
*CONN
*I u1:CON O
*I u3:A I
*CAP
1 u1:CON 0.5
2 con:1 9
3 u3:A 0.5
*RES
1 u1:CON con:1 0.2
2 con:1 u3:A 0.1
*END
