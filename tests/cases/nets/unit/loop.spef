*SPEF "IEEE 1481-1998"
*DESIGN "three_segment"
*DELIMITER :
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM

*D_NET n1 10
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 n1:1 5
2 u2:A 5
*RES
1 u1:Y n1:1 1
2 n1:1 u2:A 1
3 u2:A u1:Y 1
*END
