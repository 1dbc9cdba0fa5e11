*SPEF "IEEE 1481-1998"
*DESIGN "moderate_majx2_name_map"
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

*NAME_MAP
*1 n1
*2 u1
*3 u2
*4 u3

*D_NET *1 6.5
*CONN
*I *2:Y O
*I *3:A I
*I *4:A1 I
*CAP
1 *2:Y 0.5
2 *1:1 2
3 *1:2 3
4 *3:A 0.4
5 *4:A1 0.6
*RES
1 *2:Y *1:1 0.6
2 *1:1 *1:2 0.9
3 *1:2 *3:A 0.3
4 *1:1 *4:A1 1.2
*END
