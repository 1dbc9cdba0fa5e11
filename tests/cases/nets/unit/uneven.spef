*SPEF "IEEE 1481-1998"
*DESIGN "uneven"
*DELIMITER :
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM

// driver 0.5 fF, then 2 kohm to 3 fF at a rise_heavy pin
*D_NET n1 3.5
*CONN
*I u1:Y O
*I u3:A I
*CAP
1 u1:Y 0.5
2 u3:A 3
*RES
1 u1:Y u3:A 2
*END

// the same net with a fall_heavy pin
*D_NET n2 3.5
*CONN
*I u2:Y O
*I u4:A I
*CAP
1 u2:Y 0.5
2 u4:A 3
*RES
1 u2:Y u4:A 2
*END
