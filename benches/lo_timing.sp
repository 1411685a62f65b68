LO timing: the LO path alone, both switch quads with their loads, four-phase bench clock

* the four lo_buffer, both drivers and both quads with C_bb, wired as in rx_frontend
* and rx_core, with their estimated wire loads; the package legs of vdd, vdd_lo and vss
* and rx_decap as in the receiver's fixture. Quad A's baseband nodes carry the real
* a1_amp cells, so they sit at the A1 trip point of the corner; quad B's sit near 0 V.
* One more switch of each quad, swept at its baseband level of the operating point, sets
* the quad's thresholds: V_on where it passes 225 ohm, V_off where it passes 900 ohm.
* rxmeas.post lo_timing reads the windows at V_on, the gaps at V_off, the edges and the
* LO input capacitance from the last periods, with the gates taken against the chip's vss.

.include $ROOT/netlist/rx_top.spice
.include $ROOT/benches/lib/switch_sweep.sp

.param t_lo = {1 / f_lo}
.param t_edge = 20p
.csparam t_step_v = {t_lo / 400}
.csparam t_start_v = {16 / f_lo}
.csparam t_stop_v = {20 / f_lo}
.csparam vdd_v = {vdd}

.include $ROOT/benches/lib/package.sp
xdecap vdd vdd_lo vss rx_decap

* four-phase bench clock, 50 ohm, width T/4 at VDD/2
vclk0 c0 0 pulse(0 {vdd} {0.00 * t_lo} {t_edge} {t_edge} {t_lo / 4 - t_edge} {t_lo})
vclk1 c1 0 pulse(0 {vdd} {0.25 * t_lo} {t_edge} {t_edge} {t_lo / 4 - t_edge} {t_lo})
vclk2 c2 0 pulse(0 {vdd} {0.50 * t_lo} {t_edge} {t_edge} {t_lo / 4 - t_edge} {t_lo})
vclk3 c3 0 pulse(0 {vdd} {0.75 * t_lo} {t_edge} {t_edge} {t_lo / 4 - t_edge} {t_lo})
rclk0 c0 lo0 50
rclk1 c1 lo90 50
rclk2 c2 lo180 50
rclk3 c3 lo270 50

* shared stages and both drivers, as in rx_frontend and rx_core
xbuf0 lo0 li0 vdd_lo vss lo_buffer
xbuf1 lo90 li1 vdd_lo vss lo_buffer
xbuf2 lo180 li2 vdd_lo vss lo_buffer
xbuf3 lo270 li3 vdd_lo vss lo_buffer
xdrv_a li0 li1 li2 li3 ga0 ga1 ga2 ga3 vdd_lo vss lo_driver_a
xdrv_b li0 li1 li2 li3 gb0 gb1 gb2 gb3 vdd_lo vss lo_driver_b

* quad A: RF node through C_in (top plate on quad A, as in rx_top) to its 225 ohm half,
* baseband nodes on the real A1 cells. At the operating point the RF node takes the A1
* level through rdc (C_in is open); in the transient rdc carries nothing that matters.
xquad_a rf_a ga0 ga1 ga2 ga3 x1_0 x1_1 x1_2 x1_3 vss switch_quad_a
xcin rf_a s1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=4 m=4
rs1 s1 0 225
rdc rf_a x1_0 1meg
xa1_0 x1_0 y1_0 vdd vss a1_amp
xa1_1 x1_1 y1_1 vdd vss a1_amp
xa1_2 x1_2 y1_2 vdd vss a1_amp
xa1_3 x1_3 y1_3 vdd vss a1_amp

* quad B: RF node on its 225 ohm half (DC return to the centre tap); baseband nodes
* on a stand-in for M2's source, 1/(gm2 + gmb2) near 500 ohm, which holds them at 0 V
xquad_b s2 gb0 gb1 gb2 gb3 x2_0 x2_1 x2_2 x2_3 vss switch_quad_b
rs2 s2 0 225
rm2_0 x2_0 vss 500
rm2_1 x2_1 vss 500
rm2_2 x2_2 vss 500
rm2_3 x2_3 vss 500

* estimated wire loads, as in rx_frontend and rx_top, and on the core's nodes the wiring of
* its drawing from its extraction, which does not reach leaf cells placed alone
cw_li0 li0 vss 20f
cw_li1 li1 vss 20f
cw_li2 li2 vss 20f
cw_li3 li3 vss 20f
cw_ga0 ga0 vss 54f
cw_ga1 ga1 vss 54f
cw_ga2 ga2 vss 54f
cw_ga3 ga3 vss 54f
cw_gb0 gb0 vss 8f
cw_gb1 gb1 vss 8f
cw_gb2 gb2 vss 8f
cw_gb3 gb3 vss 8f
cw_rf rf_a vss 93f
cw_rfa s1 vss 30f
cw_cin_bottom s1 vss 68f
cw_rfb s2 vss 20f
cw_x1_0 x1_0 vss 10f
cw_x1_1 x1_1 vss 10f
cw_x1_2 x1_2 vss 10f
cw_x1_3 x1_3 vss 10f
cw_y1_0 y1_0 vss 5f
cw_y1_1 y1_1 vss 5f
cw_y1_2 y1_2 vss 5f
cw_y1_3 y1_3 vss 5f
cw_x2_0 x2_0 vss 25f
cw_x2_1 x2_1 vss 25f
cw_x2_2 x2_2 vss 25f
cw_x2_3 x2_3 vss 25f

* baseband levels for the threshold sweep
elevel_a level_a 0 x1_0 vss 1
elevel_b level_b 0 x2_0 vss 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7
save v(ga0) v(ga1) v(ga2) v(ga3) v(gb0) v(gb1) v(gb2) v(gb3)
+ v(c0) v(c1) v(c2) v(c3) i(vclk0) i(vclk1) i(vclk2) i(vclk3) i(vsup_lo) v(vss)
+ v(level_a) v(level_b) v(sweep_a_g) v(sweep_b_g) i(vsweep_a_i) i(vsweep_b_i)

* switch thresholds at the operating point, clocks low
op
let level_a_v = v(level_a)
let level_b_v = v(level_b)
echo "level_a_v = $&level_a_v"
echo "level_b_v = $&level_b_v"
dc vsweep_a 0 $&vdd_v 10m
let vg = v(sweep_a_g)
let g = i(vsweep_a_i) / 1m
wrdata thr_a.dat vg g
dc vsweep_b 0 $&vdd_v 10m
let vg = v(sweep_b_g)
let g = i(vsweep_b_i) / 1m
wrdata thr_b.dat vg g

* sixteen LO periods to settle (the package rings down with the load step of the start;
* thirty moved no window or gap by more than 0.2 ps), four whole periods read on a grid of T/400 (T/800 moved none by 0.2 ps)
tran $&t_step_v $&t_stop_v $&t_start_v $&t_step_v

linearize v(ga0) v(ga1) v(ga2) v(ga3) v(gb0) v(gb1) v(gb2) v(gb3)
+ v(c0) v(c1) v(c2) v(c3) i(vclk0) i(vclk1) i(vclk2) i(vclk3) i(vsup_lo) v(vss)
* the switches see their gates against the chip's vss, which bounces on its package
let ga0 = v(ga0) - v(vss)
let ga1 = v(ga1) - v(vss)
let ga2 = v(ga2) - v(vss)
let ga3 = v(ga3) - v(vss)
let gb0 = v(gb0) - v(vss)
let gb1 = v(gb1) - v(vss)
let gb2 = v(gb2) - v(vss)
let gb3 = v(gb3) - v(vss)
let c0 = v(c0)
let c1 = v(c1)
let c2 = v(c2)
let c3 = v(c3)
let i0 = i(vclk0)
let i1 = i(vclk1)
let i2 = i(vclk2)
let i3 = i(vclk3)
let iddlo = -i(vsup_lo)
let vdd = 0 * time + vdd_v
wrdata lo_timing.dat ga0 ga1 ga2 ga3 gb0 gb1 gb2 gb3 c0 c1 c2 c3 i0 i1 i2 i3 iddlo vdd
.endc
.end
