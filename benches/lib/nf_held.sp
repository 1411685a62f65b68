* held-phase noise of the front end: phase 0 held on through the real buffers,
* a baseband bench source on both RF nodes, and replica switches for the
* conductance tables; the same front end first runs its LO for the gate waveforms

.include $ROOT/netlist/rx_top.spice
.include $ROOT/netlist/rx_frontend.spice
.include $ROOT/netlist/rx_core.spice
.include $ROOT/benches/lib/balun.sp

* KLU gives wrong .noise results, so the sparse solver is used
.option sparse

.param t_lo = {1 / f_lo}
.param t_edge = 20p
.param r_a = 225
.csparam vdd_v = {vdd}
.csparam t_lo_v = {t_lo}
.csparam t_step_v = {t_lo / 200}
.csparam f_if_v = {f_if}

* held front end, phase 0 on
vsup sup 0 {vdd}
lpkg sup sup_l 0.5n
rpkg sup_l vdd 0.2
vsup_lo sup_lo 0 {vdd}
lpkg_lo sup_lo sup_lo_l 0.5n
rpkg_lo sup_lo_l vdd_lo 0.2
* the clocks hold phase 0 on, and the last analysis starts them
vclk0 c0 0 pulse({vdd} {vdd} 0 {t_edge} {t_edge} {t_lo / 4 - t_edge} {t_lo})
vclk1 c1 0 pulse(0 0 0 {t_edge} {t_edge} {t_lo / 4 - t_edge} {t_lo})
vclk2 c2 0 pulse(0 0 0 {t_edge} {t_edge} {t_lo / 4 - t_edge} {t_lo})
vclk3 c3 0 pulse(0 0 0 {t_edge} {t_edge} {t_lo / 4 - t_edge} {t_lo})
rclk0 c0 lo0 50
rclk1 c1 lo90 50
rclk2 c2 lo180 50
rclk3 c3 lo270 50
xdut rf_a rfb lo0 lo90 lo180 lo270 out_ip out_qp out_in out_qn vdd vdd_lo 0 rx_frontend
xdecap vdd vdd_lo 0 rx_decap
cl_ip out_ip 0 0.5p
cl_qp out_qp 0 0.5p
cl_in out_in 0 0.5p
cl_qn out_qn 0 0.5p

* bench source: a noisy resistor through an ideal centre-tapped 1:3:3 transformer,
* 4 r_a at each end; rext tops the held switch up to four effective switch
* resistances, so each node sees 4 (r_a + r_sw) with the r_sw that the NF mapping uses. Controlled sources stand in for coupled inductors, whose near-unity
* coupling makes the transient below crawl. Both ends are DC-blocked, and quad B's DC
* returns through lret as it does through the balun's centre tap.
vnsrc nsrc 0 dc 0 ac 1
rnsrc nsrc np 50
e1 t1a 0 np 0 3
vsn1 t1a t1 0
f1 np 0 vsn1 3
e2 t2a 0 np 0 -3
vsn2 t2a t2 0
f2 np 0 vsn2 -3
rext_a t1 ta 1
rext_b t2 tb 1
vsense_a ta tc 0
cblock tc rf_a 10n
cblock_b tb td 10n
vsense_b td rfb 0
lret rfb 0 1m
iinj 0 xdut.xcore.x1_0 dc 0 ac 0

* replica switches at the held nodes' DC levels, 1 mV across; vlev_a and vlev_b are
* set to X1 and X2 after the operating point, and stay there while the gates run. Each
* quad has a second replica at -1 mV: the gate's charge current enters both alike, so
* their difference is the channel's alone, even where the gate waveform is still drifting.
vlev_a ra 0 dc 0
vrep_ad rad_s ra 1m
vrep_a_i rad_s ra_x 0
egate_a rga_e 0 xdut.xcore.ga0 0 1
vgate_a rga rga_e 0
xrep_a ra rga 0 0 0 ra_x ra ra ra 0 switch_quad_a
vrep_and rand_s ra -1m
vrep_an_i rand_s ran_x 0
xrep_an ra rga 0 0 0 ran_x ra ra ra 0 switch_quad_a
vlev_b rb 0 dc 0
vrep_bd rbd_s rb 1m
vrep_b_i rbd_s rb_x 0
egate_b rgb_e 0 xdut.gb0 0 1
vgate_b rgb rgb_e 0
xrep_b rb rgb 0 0 0 rb_x rb rb rb 0 switch_quad_b
vrep_bnd rbnd_s rb -1m
vrep_bn_i rbnd_s rbn_x 0
xrep_bn rb rgb 0 0 0 rbn_x rb rb rb 0 switch_quad_b

* balun loss at the port, 225 ohm halves
vbal bs 0 dc 0 ac 2
rbal bs bp 50
xbal bp bs1 bs2 balun
rbl1 bs1 0 {r_a}
rbl2 bs2 0 {r_a}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7

* replicas at the held levels
op
let x1_lvl = v(xdut.xcore.x1_0)
let x2_lvl = v(xdut.x2_0)
alter vlev_a dc = $&x1_lvl
alter vlev_b dc = $&x2_lvl

* effective switch resistances first: the replicas' mean conductance over whole LO
* periods, 1/(4 mean g), with their gates on the running waveforms of phase 0
let t_edge_v = 20p
let t_width = t_lo_v / 4 - t_edge_v
let t_d1 = t_lo_v / 4
let t_d2 = t_lo_v / 2
let t_d3 = 3 * t_lo_v / 4
alter @vclk0[pulse] = [ 0 $&vdd_v 0 $&t_edge_v $&t_edge_v $&t_width $&t_lo_v ]
alter @vclk1[pulse] = [ 0 $&vdd_v $&t_d1 $&t_edge_v $&t_edge_v $&t_width $&t_lo_v ]
alter @vclk2[pulse] = [ 0 $&vdd_v $&t_d2 $&t_edge_v $&t_edge_v $&t_width $&t_lo_v ]
alter @vclk3[pulse] = [ 0 $&vdd_v $&t_d3 $&t_edge_v $&t_edge_v $&t_width $&t_lo_v ]
let t_start = 3 * t_lo_v
let t_stop = 6 * t_lo_v
tran $&t_step_v $&t_stop $&t_start $&t_step_v
linearize v(xdut.xcore.ga0) v(xdut.gb0) i(vrep_a_i) i(vrep_b_i) i(vrep_an_i) i(vrep_bn_i)
let ga0 = v(xdut.xcore.ga0)
let gb0 = v(xdut.gb0)
wrdata gates.dat ga0 gb0
let rsw_eff_a = 2m / (4 * mean(i(vrep_a_i) - i(vrep_an_i)))
let rsw_eff_b = 2m / (4 * mean(i(vrep_b_i) - i(vrep_bn_i)))
echo "rsw_eff_a = $&rsw_eff_a"
echo "rsw_eff_b = $&rsw_eff_b"
set rsw_eff_a_s = "$&rsw_eff_a"
set rsw_eff_b_s = "$&rsw_eff_b"

* back to the held circuit: reset undoes the clock alters
reset
op
let x1_lvl = v(xdut.xcore.x1_0)
let x2_lvl = v(xdut.x2_0)
alter vlev_a dc = $&x1_lvl
alter vlev_b dc = $&x2_lvl

* held state and held switch resistances
op
let rsw_held_a = 1m / i(vrep_a_i)
let rsw_held_b = 1m / i(vrep_b_i)
let von_a = v(xdut.xcore.ga0)
let von_b = v(xdut.gb0)
let x1_dc = v(xdut.xcore.x1_0)
let x2_dc = v(xdut.x2_0)
let z_dc = v(out_ip)
let y1_dc = v(xdut.xcore.y1_0)
print rsw_held_a rsw_held_b
echo "von_a = $&von_a"
echo "von_b = $&von_b"
echo "x1_dc = $&x1_dc"
echo "x2_dc = $&x2_dc"
echo "y1_dc = $&y1_dc"
echo "z_dc = $&z_dc"

* rext brings each node's source to 4 (r_a + rsw_eff) with the held switch in series
let rext_a_v = 4 * $rsw_eff_a_s - rsw_held_a
let rext_b_v = 4 * $rsw_eff_b_s - rsw_held_b
let held_ratio_a = rext_a_v / rsw_held_a
let held_ratio_b = rext_b_v / rsw_held_b
echo "held_ratio_a = $&held_ratio_a"
echo "held_ratio_b = $&held_ratio_b"
set rext_a_s = "$&rext_a_v"
set rext_b_s = "$&rext_b_v"
alter rext_a $rext_a_s
alter rext_b $rext_b_s
echo "rext_a = $rext_a_s"
echo "rext_b = $rext_b_s"

* conductance tables of one switch of each quad against its gate voltage
dc vgate_a -2.2 0.4 0.02
let vg = v(rga)
let g = i(vrep_a_i) / 1m
wrdata gtab_a.dat vg g
dc vgate_b -2.2 0.4 0.02
let vg = v(rgb)
let g = i(vrep_b_i) / 1m
wrdata gtab_b.dat vg g

* balun loss, and the source seen by phase 0 (z_s, beta) by current injection
alter @vnsrc[acmag] = 0
alter @iinj[acmag] = 1
alter @vbal[acmag] = 2
ac lin 1 $&f_if_v $&f_if_v
let z_s = mag(v(xdut.xcore.x1_0) / i(vsense_a))
let beta = real(v(xdut.x2_0) / v(xdut.xcore.x1_0))
echo "z_s = $&z_s"
echo "beta = $&beta"
ac lin 1 2.44g 2.44g
let p_in = 0.5 * real(v(bp) * conj((v(bs) - v(bp)) / 50))
let p_out = (mag(v(bs1))^2 + mag(v(bs2))^2) / (2 * 225)
let balun_loss_db = 10 * log10(p_in / p_out)
echo "balun_loss_db = $&balun_loss_db"

* held-phase noise at out_ip
alter @vnsrc[acmag] = 1
alter @iinj[acmag] = 0
alter @vbal[acmag] = 0
noise v(out_ip) vnsrc lin 1 $&f_if_v $&f_if_v 1
wrdata nf_noise.dat all
.endc
.end
