*SPEF "IEEE 1481-1998"
*DESIGN "one_load"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW ""
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
enable I
out O

*D_NET in 0.1
*CONN
*P in I
*I drive:A I
*CAP
1 in 0.1
*RES
1 in drive:A 1
*END

*D_NET enable 0.1
*CONN
*P enable I
*I load:B I
*CAP
1 enable 0.1
*RES
1 enable load:B 1
*END

*D_NET near 10
*CONN
*I drive:Z O
*I load:A I
*CAP
1 drive:Z 5
2 load:A 5
*RES
1 drive:Z load:A 100
*END
