m3 headroom of one baseband phase at the compression row's input level, driven as the front end drives it

.include $ROOT/benches/lib/balun.sp

.param p_small_dbm = -60
.param emf = {sqrt(8 * 50 * 1e-3 * pwr(10, p_comp_dbm / 10))}
.param t_lo = {1 / f_lo}
.param t_edge = 20p
.csparam f_bb_v = {f_if}
.csparam f_lo_v = {f_lo}
.csparam emf_v = {emf}
.csparam p_large_v = {p_comp_dbm}
.csparam p_small_v = {p_small_dbm}

* the front end's transfer: the port, balun, C_in and both quads alone, with the tone exactly
* at f_lo, so that each baseband node settles to a level and a few LO periods read it. Each
* quad's gates take a pulse whose width at the quad's own threshold (55% of VDD for quad A,
* 30% for quad B) is 92.5 ps, the middle of the LO timing rows' 85 to 100 ps, because the
* LO path's transient would cost ten times more. The two copies load X1 differently, which
* gives X1's Thevenin source, and load X2 alike, about as M2's source does with its gate
* driven from X1 in anti-phase.
.param w_a = {92.5e-12 + 2 * (0.55 - 0.5) * t_edge - t_edge}
.param w_b = {92.5e-12 + 2 * (0.30 - 0.5) * t_edge - t_edge}
.param r_high_x1 = 4k
.param r_low_x1 = 1k
.param r_load_x2 = 200
.param i_probe = 100u
.csparam r_load_x2_v = {r_load_x2}
.csparam i_probe_v = {i_probe}
.csparam r_high_x1_v = {r_high_x1}
.csparam r_low_x1_v = {r_low_x1}

* every gate is held high for the operating point and the first half period, and the pulses
* start one period late
vclk_a0 clk_a0 hold_a0 pulse(0 {vdd} {1.00 * t_lo} {t_edge} {t_edge} {w_a} {t_lo})
vhold_a0 hold_a0 0 pwl(0 {vdd} {t_lo / 2} {vdd} {t_lo / 2 + t_edge} 0)
rclk_a0 clk_a0 ga0 10
vclk_a1 clk_a1 hold_a1 pulse(0 {vdd} {1.25 * t_lo} {t_edge} {t_edge} {w_a} {t_lo})
vhold_a1 hold_a1 0 pwl(0 {vdd} {t_lo / 2} {vdd} {t_lo / 2 + t_edge} 0)
rclk_a1 clk_a1 ga1 10
vclk_a2 clk_a2 hold_a2 pulse(0 {vdd} {1.50 * t_lo} {t_edge} {t_edge} {w_a} {t_lo})
vhold_a2 hold_a2 0 pwl(0 {vdd} {t_lo / 2} {vdd} {t_lo / 2 + t_edge} 0)
rclk_a2 clk_a2 ga2 10
vclk_a3 clk_a3 hold_a3 pulse(0 {vdd} {1.75 * t_lo} {t_edge} {t_edge} {w_a} {t_lo})
vhold_a3 hold_a3 0 pwl(0 {vdd} {t_lo / 2} {vdd} {t_lo / 2 + t_edge} 0)
rclk_a3 clk_a3 ga3 10
vclk_b0 clk_b0 hold_b0 pulse(0 {vdd} {1.00 * t_lo} {t_edge} {t_edge} {w_b} {t_lo})
vhold_b0 hold_b0 0 pwl(0 {vdd} {t_lo / 2} {vdd} {t_lo / 2 + t_edge} 0)
rclk_b0 clk_b0 gb0 10
vclk_b1 clk_b1 hold_b1 pulse(0 {vdd} {1.25 * t_lo} {t_edge} {t_edge} {w_b} {t_lo})
vhold_b1 hold_b1 0 pwl(0 {vdd} {t_lo / 2} {vdd} {t_lo / 2 + t_edge} 0)
rclk_b1 clk_b1 gb1 10
vclk_b2 clk_b2 hold_b2 pulse(0 {vdd} {1.50 * t_lo} {t_edge} {t_edge} {w_b} {t_lo})
vhold_b2 hold_b2 0 pwl(0 {vdd} {t_lo / 2} {vdd} {t_lo / 2 + t_edge} 0)
rclk_b2 clk_b2 gb2 10
vclk_b3 clk_b3 hold_b3 pulse(0 {vdd} {1.75 * t_lo} {t_edge} {t_edge} {w_b} {t_lo})
vhold_b3 hold_b3 0 pwl(0 {vdd} {t_lo / 2} {vdd} {t_lo / 2 + t_edge} 0)
rclk_b3 clk_b3 gb3 10

* C_in and the estimated loads of the RF nets as rx_top and rx_frontend place them
.subckt front_end src x1_0 x1_1 x1_2 x1_3 x2_0 x2_1 x2_2 x2_3 ga0 ga1 ga2 ga3 gb0 gb1 gb2 gb3
rsrc src port 50
xbal port rfa rfb balun
xcin rf_a rfa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=4 m=4
cw_rfa rfa 0 98f
cw_rfb rfb 0 20f
xquad_a rf_a ga0 ga1 ga2 ga3 x1_0 x1_1 x1_2 x1_3 0 switch_quad_a
xquad_b rfb gb0 gb1 gb2 gb3 x2_0 x2_1 x2_2 x2_3 0 switch_quad_b
.ends front_end

* quad A's nodes return to the X1 level of the phase below, which the control sets
vx1_level x1_level 0 dc 0.8
vrf src 0 dc 0 sin(0 {emf} {f_lo})
xopen src o1_0 o1_1 o1_2 o1_3 o2_0 o2_1 o2_2 o2_3 ga0 ga1 ga2 ga3 gb0 gb1 gb2 gb3 front_end
ro1_0 o1_0 x1_level {r_high_x1}
ro1_1 o1_1 x1_level {r_high_x1}
ro1_2 o1_2 x1_level {r_high_x1}
ro1_3 o1_3 x1_level {r_high_x1}
ro2_0 o2_0 0 {r_load_x2}
ro2_1 o2_1 0 {r_load_x2}
ro2_2 o2_2 0 {r_load_x2}
ro2_3 o2_3 0 {r_load_x2}
* the same DC current into each X2 node of this copy gives X2's DC return, which the four
* phases' difference leaves out of the swing
idc_0 0 o2_0 {i_probe}
idc_1 0 o2_1 {i_probe}
idc_2 0 o2_2 {i_probe}
idc_3 0 o2_3 {i_probe}
xloaded src l1_0 l1_1 l1_2 l1_3 l2_0 l2_1 l2_2 l2_3 ga0 ga1 ga2 ga3 gb0 gb1 gb2 gb3 front_end
rl1_0 l1_0 x1_level {r_low_x1}
rl1_1 l1_1 x1_level {r_low_x1}
rl1_2 l1_2 x1_level {r_low_x1}
rl1_3 l1_3 x1_level {r_low_x1}
rl2_0 l2_0 0 {r_load_x2}
rl2_1 l2_1 0 {r_load_x2}
rl2_2 l2_2 0 {r_load_x2}
rl2_3 l2_3 0 {r_load_x2}

* one baseband phase with the bias, X1 driven through its Thevenin source and X2 with the
* swing that it has under its load, both set by the control. M2's DC returns to ground
* through the return that the front end gives it; the choke keeps that return off the signal.
vdd vdd 0 {vdd}
xbias vb2 vbp fs vdd 0 bias
xa1 x1 y1 vdd 0 a1_amp
xa2 x1 x2 z vb2 0 fs a2_stage
xm3 y1 z vbp vdd 0 m3_combiner
cz z 0 0.5p

vsp sp 0 dc 0 sin(0 0 {f_if})
rsp sp spr 300
cblock_p spr x1 10n
* quad A's C_bb, which the transfer at f_lo cannot show
xcbb x1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=4 m=4
vsn sn 0 dc 0 sin(0 0 {f_if})
rsn sn snr 10
cblock_n snr x2 10n
lreturn x2 xret 100u
rreturn xret 0 100

.control
set num_threads=1

* front end: settled after 25 ns, then ten LO periods read
op
let x1_q = v(x1)
alter @vx1_level[dc] = $&x1_q
save o1_0 o1_1 o1_2 o1_3 o2_0 o2_1 o2_2 o2_3 l1_0 l1_1 l1_2 l1_3 l2_0 l2_1 l2_2 l2_3
let t_read = 25e-9
let t_end = t_read + 10 / f_lo_v
set t_read = "$&t_read"
set t_end = "$&t_end"
tran 2p $t_end $t_read 8p
meas tran level_o1_0 avg v(o1_0) from=$t_read to=$t_end
meas tran level_o1_1 avg v(o1_1) from=$t_read to=$t_end
meas tran level_o1_2 avg v(o1_2) from=$t_read to=$t_end
meas tran level_o1_3 avg v(o1_3) from=$t_read to=$t_end
meas tran level_o2_0 avg v(o2_0) from=$t_read to=$t_end
meas tran level_o2_1 avg v(o2_1) from=$t_read to=$t_end
meas tran level_o2_2 avg v(o2_2) from=$t_read to=$t_end
meas tran level_o2_3 avg v(o2_3) from=$t_read to=$t_end
meas tran level_l1_0 avg v(l1_0) from=$t_read to=$t_end
meas tran level_l1_1 avg v(l1_1) from=$t_read to=$t_end
meas tran level_l1_2 avg v(l1_2) from=$t_read to=$t_end
meas tran level_l1_3 avg v(l1_3) from=$t_read to=$t_end
meas tran level_l2_0 avg v(l2_0) from=$t_read to=$t_end
meas tran level_l2_1 avg v(l2_1) from=$t_read to=$t_end
meas tran level_l2_2 avg v(l2_2) from=$t_read to=$t_end
meas tran level_l2_3 avg v(l2_3) from=$t_read to=$t_end

* each node's baseband amplitude from its four phases, and X2's phase against X1's
let i_o1 = (level_o1_0 - level_o1_2) / 2
let q_o1 = (level_o1_1 - level_o1_3) / 2
let i_o2 = (level_o2_0 - level_o2_2) / 2
let q_o2 = (level_o2_1 - level_o2_3) / 2
let i_l1 = (level_l1_0 - level_l1_2) / 2
let q_l1 = (level_l1_1 - level_l1_3) / 2
let i_l2 = (level_l2_0 - level_l2_2) / 2
let q_l2 = (level_l2_1 - level_l2_3) / 2
let high_x1 = sqrt(i_o1^2 + q_o1^2)
let low_x1 = sqrt(i_l1^2 + q_l1^2)
let swing_x2 = sqrt(i_l2^2 + q_l2^2)
let r_source_x1 = (low_x1 - high_x1) / (high_x1 / r_high_x1_v - low_x1 / r_low_x1_v)
let open_x1 = high_x1 * (1 + r_source_x1 / r_high_x1_v)
let ratio_x2 = (i_l2 + j(q_l2)) / (i_l1 + j(q_l1))
let phase_x2_deg = 180 / pi * ph(ratio_x2)
let port_to_x1_open_db = 20 * log10(open_x1 / (emf_v / 2))
let level_x2 = (level_o2_0 + level_o2_1 + level_o2_2 + level_o2_3) / 4
let r_return_x2 = 1 / (i_probe_v / level_x2 - 1 / r_load_x2_v)
print r_source_x1 phase_x2_deg port_to_x1_open_db r_return_x2

* the phase driven through those sources at each input level, the front end being linear;
* its clocks and tone are stopped first, because they would set the baseband runs' step
let scale_small = 10^((p_small_v - p_large_v) / 20)
let emf_x1_small = open_x1 * scale_small
let emf_x2_small = swing_x2 * scale_small
set emf_x1 = "$&open_x1"
set emf_x2 = "$&swing_x2"
set emf_x1_small = "$&emf_x1_small"
set emf_x2_small = "$&emf_x2_small"
set scale_small = "$&scale_small"
set r_x1 = "$&r_source_x1"
set phase_x2 = "$&phase_x2_deg"
set r_return = "$&r_return_x2"
set f_bb = "$&f_bb_v"
alter @vclk_a0[pulse] = [ 0 0 1 2e-11 2e-11 1e-9 2 ]
alter @vclk_a1[pulse] = [ 0 0 1 2e-11 2e-11 1e-9 2 ]
alter @vclk_a2[pulse] = [ 0 0 1 2e-11 2e-11 1e-9 2 ]
alter @vclk_a3[pulse] = [ 0 0 1 2e-11 2e-11 1e-9 2 ]
alter @vclk_b0[pulse] = [ 0 0 1 2e-11 2e-11 1e-9 2 ]
alter @vclk_b1[pulse] = [ 0 0 1 2e-11 2e-11 1e-9 2 ]
alter @vclk_b2[pulse] = [ 0 0 1 2e-11 2e-11 1e-9 2 ]
alter @vclk_b3[pulse] = [ 0 0 1 2e-11 2e-11 1e-9 2 ]
alter @vrf[sin] = [ 0 0 1e9 ]
alter rsp = $r_x1
alter rreturn = $r_return
alter @vsp[sin] = [ 0 $emf_x1 $f_bb 0 0 0 ]
alter @vsn[sin] = [ 0 $emf_x2 $f_bb 0 0 $phase_x2 ]

save x1 x2 z @m.xm3.xm3a.msky130_fd_pr__nfet_03v3_nvt[id]
op
let i_m3_dc_ua = @m.xm3.xm3a.msky130_fd_pr__nfet_03v3_nvt[id] * 1e6
print i_m3_dc_ua
set i_m3_dc = "$&i_m3_dc_ua"

* ten baseband periods, the last four read, large tone first
let t_bb = 1 / f_bb_v
let t_stop = 10 * t_bb
let t_start = 6 * t_bb
let t_step = t_bb / 400
set t_stop = "$&t_stop"
set t_start = "$&t_start"
set t_step = "$&t_step"
let t_mid = 8 * t_bb
set t_mid = "$&t_mid"
tran $t_step $t_stop $t_start $t_step
let i_m3 = @m.xm3.xm3a.msky130_fd_pr__nfet_03v3_nvt[id]
meas tran i_m3_min min i_m3

* DC drift across the read window: the mean of its first and second halves
meas tran z_first avg v(z) from=$t_start to=$t_mid
meas tran z_second avg v(z) from=$t_mid to=$t_stop
meas tran x1_first avg v(x1) from=$t_start to=$t_mid
meas tran x1_second avg v(x1) from=$t_mid to=$t_stop
let drift_z = abs(z_second - z_first)
let drift_x1 = abs(x1_second - x1_first)
let dc_drift_mv = 1e3 * ((drift_z gt drift_x1) * drift_z + (drift_z le drift_x1) * drift_x1)
let i_m3_min_ua = i_m3_min * 1e6
let m3_share = i_m3_min_ua / $i_m3_dc
print dc_drift_mv i_m3_min_ua m3_share
set m3_share = "$&m3_share"
linearize v(z) v(x1) v(x2)
let w = 2 * pi * f_bb_v * time
let z_large = 2 * sqrt(mean(v(z) * sin(w))^2 + mean(v(z) * cos(w))^2)
let x1_large = 2 * sqrt(mean(v(x1) * sin(w))^2 + mean(v(x1) * cos(w))^2)
let x2_large = 2 * sqrt(mean(v(x2) * sin(w))^2 + mean(v(x2) * cos(w))^2)
let x1_amp_mv = x1_large * 1e3
let x2_amp_mv = x2_large * 1e3
let z_amp_mv = z_large * 1e3
let port_to_x1_db = 20 * log10(x1_large / (emf_v / 2))
print x1_amp_mv x2_amp_mv z_amp_mv port_to_x1_db
set gain_large = "$&z_large"

alter @vsp[sin] = [ 0 $emf_x1_small $f_bb 0 0 0 ]
alter @vsn[sin] = [ 0 $emf_x2_small $f_bb 0 0 $phase_x2 ]
tran $t_step $t_stop $t_start $t_step
linearize v(z)
let w = 2 * pi * f_bb_v * time
let z_small = 2 * sqrt(mean(v(z) * sin(w))^2 + mean(v(z) * cos(w))^2)
let gain_change_db = 20 * log10($gain_large / (z_small / $scale_small))
print gain_change_db

* starved: M3's current falls below a fifth of its quiescent value within the cycle
let m3_ok = $m3_share ge 0.2
print m3_ok
.endc
.end
