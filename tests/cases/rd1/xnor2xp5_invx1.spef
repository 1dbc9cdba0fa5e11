*SPEF "IEEE 1481-1998"
*DESIGN "xnor2xp5_invx1"
*DATE "none"
*VENDOR "workingload"
*PROGRAM "tests/cases/rd1"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 0
*CONN
*I u1:Y O
*I u2:A I
*END
