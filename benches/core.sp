receiver core conversion gain from S1 to the I and Q outputs, drawn core with its real LO buffers, quad B and bias

.include $ROOT/build/netlist/lo_buffer.spice
.include $ROOT/build/netlist/lo_driver_b.spice
.include $ROOT/build/netlist/switch_quad_b.spice
.include $ROOT/build/netlist/bias.spice

.param f_rf = {f_lo + f_if}
.param t_lo = {1 / f_lo}
.param t_edge = 20p
.param p_in_dbm = {p_comp_dbm - 20}
* EMF of each 225 ohm half of the balun for p_in_dbm at the 50 ohm port, lossless 1:3 turns
.param emf_half = {1.5 * sqrt(8 * 50 * 1e-3 * pwr(10, p_in_dbm / 10))}
.csparam fif = {f_if}
.csparam frf = {f_rf}

vsup vdd 0 {vdd}
vsup_lo vdd_lo 0 {vdd}

* four-phase bench clock, 50 ohm, width T/4 at VDD/2, through the shared buffers
vclk0 c0 0 pulse(0 {vdd} {0.00 * t_lo} {t_edge} {t_edge} {t_lo / 4 - t_edge} {t_lo})
vclk1 c1 0 pulse(0 {vdd} {0.25 * t_lo} {t_edge} {t_edge} {t_lo / 4 - t_edge} {t_lo})
vclk2 c2 0 pulse(0 {vdd} {0.50 * t_lo} {t_edge} {t_edge} {t_lo / 4 - t_edge} {t_lo})
vclk3 c3 0 pulse(0 {vdd} {0.75 * t_lo} {t_edge} {t_edge} {t_lo / 4 - t_edge} {t_lo})
rclk0 c0 lo0 50
rclk1 c1 lo90 50
rclk2 c2 lo180 50
rclk3 c3 lo270 50
xbuf0 lo0 li0 vdd_lo 0 lo_buffer
xbuf1 lo90 li1 vdd_lo 0 lo_buffer
xbuf2 lo180 li2 vdd_lo 0 lo_buffer
xbuf3 lo270 li3 vdd_lo 0 lo_buffer

* balun halves in antiphase; the secondary is a DC short to its grounded centre tap
vs1 e1 0 dc 0 sin(0 {emf_half} {f_rf})
rs1 e1 s1 225
vs2 e2 0 dc 0 sin(0 {-emf_half} {f_rf})
rs2 e2 s2 225
lret2 s2 0 1u
xcin rf_a s1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=4 m=4

* quad B with its narrowed drivers, and the bias
xdrv_b li0 li1 li2 li3 gb0 gb1 gb2 gb3 vdd_lo 0 lo_driver_b
xquad_b s2 gb0 gb1 gb2 gb3 x2_0 x2_1 x2_2 x2_3 0 switch_quad_b
xbias vb2 vbp fs vdd 0 bias

xdut rf_a li0 li1 li2 li3 x2_0 x2_1 x2_2 x2_3 vb2 vbp fs out0 out1 out2 out3 vdd vdd_lo 0 rx_core

* next stage
cl0 out0 0 0.5p
cl1 out1 0 0.5p
cl2 out2 0 0.5p
cl3 out3 0 0.5p

.control
set num_threads=1
save v(s1) v(out0) v(out1) v(out2) v(out3)
tran 2p 150n 50n 5p

* read window: the last 100 ns, whole periods of f_lo, f_rf and f_if
linearize v(s1) v(out0) v(out1) v(out2) v(out3)
let vi = v(out0) - v(out2)
let vq = v(out1) - v(out3)
let wif = 2 * pi * fif * time
let wrf = 2 * pi * frf * time
let ai = 2 * sqrt(mean(vi * cos(wif)) ^ 2 + mean(vi * sin(wif)) ^ 2)
let aq = 2 * sqrt(mean(vq * cos(wif)) ^ 2 + mean(vq * sin(wif)) ^ 2)
let as1 = 2 * sqrt(mean(v(s1) * cos(wrf)) ^ 2 + mean(v(s1) * sin(wrf)) ^ 2)
let gain_i_db = 20 * log10(ai / as1)
let gain_q_db = 20 * log10(aq / as1)
let gain_db = gain_i_db
if gain_q_db < gain_i_db
  let gain_db = gain_q_db
end
print gain_i_db gain_q_db gain_db
.endc
.end
