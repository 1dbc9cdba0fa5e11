*SPEF "IEEE 1481-1998"
*DESIGN "three_segment"
*DELIMITER :
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM

*D_NET n1 5
*CONN
*I u2:A I
*CAP
1 u2:A 5
*END
