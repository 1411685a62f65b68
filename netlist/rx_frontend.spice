* rx_frontend: the core, the shared LO buffers, quad B with its drivers, and the bias

.subckt rx_frontend rf_a rfb lo0 lo90 lo180 lo270 out_ip out_qp out_in out_qn
+ vdd vdd_lo vss

* shared LO stages
xbuf0 lo0 li0 vdd_lo vss lo_buffer
xbuf1 lo90 li1 vdd_lo vss lo_buffer
xbuf2 lo180 li2 vdd_lo vss lo_buffer
xbuf3 lo270 li3 vdd_lo vss lo_buffer

* quad B and its narrowed drivers
xdrv_b li0 li1 li2 li3 gb0 gb1 gb2 gb3 vdd_lo vss lo_driver_b
xquad_b rfb gb0 gb1 gb2 gb3 x2_0 x2_1 x2_2 x2_3 vss switch_quad_b

xcore rf_a li0 li1 li2 li3 x2_0 x2_1 x2_2 x2_3 vb2 vbp fs
+ out_ip out_qp out_in out_qn vdd vdd_lo vss rx_core

xbias vb2 vbp fs vdd vss bias

* estimated wire loads, to be replaced by extraction
* shared LO lines: about 150 um of met2 to both drivers
cw_li0 li0 vss 20f
cw_li1 li1 vss 20f
cw_li2 li2 vss 20f
cw_li3 li3 vss 20f
* quad B gates
cw_gb0 gb0 vss 8f
cw_gb1 gb1 vss 8f
cw_gb2 gb2 vss 8f
cw_gb3 gb3 vss 8f
* RF node of quad B
cw_rfb rfb vss 20f
* quad B baseband to the M2 sources, about 200 um
cw_x2_0 x2_0 vss 25f
cw_x2_1 x2_1 vss 25f
cw_x2_2 x2_2 vss 25f
cw_x2_3 x2_3 vss 25f
* outputs to the pins
cw_out_ip out_ip vss 10f
cw_out_qp out_qp vss 10f
cw_out_in out_in vss 10f
cw_out_qn out_qn vss 10f
.ends rx_frontend
