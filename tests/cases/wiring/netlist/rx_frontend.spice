* a small front end for the wiring reader

.subckt rx_frontend rf_a rfb out_ip vdd vss
xquad_b rfb x2_0 vss switch_quad_b
cw_rfb rfb vss 21f
cw_x2_0 x2_0 vss 26fF
cw_x2_1 x2_1 vss 40f
cw_out_ip vss out_ip 11e-15
.ends rx_frontend

.subckt other rfb vss
cw_rfb rfb vss 1p
.ends other
