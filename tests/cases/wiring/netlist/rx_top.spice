* a small top level for the wiring reader

.subckt rx_top rfa rfb out_ip vdd vss
xcin rf_a rfa sky130_fd_pr__cap_mim_m3_1
+ w=20 l=25 m=3
xfe rf_a rfb out_ip vdd vss rx_frontend
cw_rfa rfa vss 30f
cw_cin_bottom rfa vss 0.07p
* not on rfa
cw_rfa_pad rfa_pad vss 1p
cw_loop rfa rfa 5p
.ends rx_top
