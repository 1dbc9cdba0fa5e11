*SPEF "IEEE 1481-1998"
*DESIGN "three_segment"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 0.001 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 n1
*2 u1
*3 u2

*D_NET *1 0.02
*CONN
*I *2:Y O
*I *3:A I
*CAP
1 *2:Y 0.002
2 *1:1 0.008
3 *1:2 0.010
*RES
1 *2:Y *1:1 1000
2 *1:1 *1:2 2000
3 *1:2 *3:A 500
*END
