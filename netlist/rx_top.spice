* rx_top: the front end with its input coupling and supply decoupling

.subckt rx_top rfa rfb lo0 lo90 lo180 lo270 out_ip out_qp out_in out_qn
+ vdd vdd_lo vss

* C_in, 7.4 pF: 9 ohm at 2.44 GHz against the 225 ohm half
* The bottom plate (metal3), which faces the substrate, is on rfa and the top plate
* (metal4, first terminal) on quad A. On rfa the plate's capacitance adds to the pad's,
* which the balun resonates, and the balun shorts what it picks up from the substrate
* at baseband, where on rf_a it would reach C_bb through the switches.
xcin rf_a rfa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=4 m=4

xfe rf_a rfb lo0 lo90 lo180 lo270 out_ip out_qp out_in out_qn vdd vdd_lo vss
+ rx_frontend

xdecap vdd vdd_lo vss rx_decap

* estimated wire load of the RF feed from the pad
cw_rfa rfa vss 30f
* estimated bottom plate of C_in to the substrate: four metal3 plates of 31.9 x 30.4 um
* as the kit's MIM generator draws them, at 12.37 aF/um2 and 40.99 aF/um of edge, the
* nominal metal3-to-substrate figures in the extract section of the kit's Magic tech file
cw_cin_bottom rfa vss 68f
.ends rx_top

.subckt rx_decap vdd vdd_lo vss
* vdd_lo decoupling, 74 pF: half direct, half through the damping resistor
* near sqrt(0.5 nH / 74 pF) = 2.6 ohm, so the package inductance cannot ring
xdec_lo vdd_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=20 m=20
xdec_lo_d vdd_lo_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=20 m=20
xrdamp vdd_lo vdd_lo_d sky130_fd_pr__res_generic_po w=9 l=0.5 mult=1 m=1

* vdd decoupling, 22 pF
xdec vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=12 m=12
.ends rx_decap
