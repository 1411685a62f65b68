receiver conversion gain, input match and power, whole front end on transistors

.include $ROOT/netlist/rx_top.spice
.include $ROOT/netlist/rx_frontend.spice
.include $ROOT/netlist/rx_core.spice
.include $ROOT/benches/lib/balun.sp
.include $ROOT/benches/lib/port.sp
.include $ROOT/benches/lib/switch_sweep.sp

.param f_rf = {f_lo + f_if}
.param t_lo = {1 / f_lo}
.param t_edge = 20p
.param n_lo = 0
.param p_in_dbm = -50
.param emf = {sqrt(8 * 50 * 1e-3 * pwr(10, p_in_dbm / 10))}
.csparam emf_v = {emf}
.csparam vdd_v = {vdd}
.csparam half_v = {vdd / 2}

.include $ROOT/benches/lib/rx_fixture.sp

* baseband levels of phase 0 for the switch threshold sweep
elevel_a level_a 0 xdut.xfe.xcore.x1_0 vss 1
elevel_b level_b 0 xdut.xfe.x2_0 vss 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7
save v(port) v(ref) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(s1) v(s2) i(vs1) i(vs2)
+ v(xdut.xfe.xcore.ga0) v(xdut.xfe.xcore.ga1) v(xdut.xfe.xcore.ga2) v(xdut.xfe.xcore.ga3)
+ v(xdut.xfe.gb0) v(xdut.xfe.gb1) v(xdut.xfe.gb2) v(xdut.xfe.gb3)
+ i(vsup) i(vsup_lo) v(lo0) v(vdd_lo) v(vdd) v(vss) v(xdut.xfe.xcore.x1_0) v(xdut.xfe.x2_0)
+ v(xdut.xfe.vb2) v(xdut.xfe.vbp) v(xdut.xfe.xcore.y1_0)
+ v(sweep_a_g) v(sweep_b_g) i(vsweep_a_i) i(vsweep_b_i)

* switch thresholds: one switch of each quad at its baseband level of the operating point
dc vsweep_a 0 $&vdd_v 10m
let vg = v(sweep_a_g)
let g = i(vsweep_a_i) / 1m
wrdata thr_a.dat vg g
dc vsweep_b 0 $&vdd_v 10m
let vg = v(sweep_b_g)
let g = i(vsweep_b_i) / 1m
wrdata thr_b.dat vg g

tran 2p 160n 60n 8p

* read window: the last 100 ns, whole periods of f_lo, f_rf and f_if
* chip voltages are taken against the chip's vss, which bounces on its package
let vmax_lo = vecmax(v(vdd_lo) - v(vss))
let vmax_vdd = vecmax(v(vdd) - v(vss))
let peak_a0 = vecmax(v(xdut.xfe.xcore.ga0) - v(vss))
let peak_a1 = vecmax(v(xdut.xfe.xcore.ga1) - v(vss))
let peak_a2 = vecmax(v(xdut.xfe.xcore.ga2) - v(vss))
let peak_a3 = vecmax(v(xdut.xfe.xcore.ga3) - v(vss))
let peak_b0 = vecmax(v(xdut.xfe.gb0) - v(vss))
let peak_b1 = vecmax(v(xdut.xfe.gb1) - v(vss))
let peak_b2 = vecmax(v(xdut.xfe.gb2) - v(vss))
let peak_b3 = vecmax(v(xdut.xfe.gb3) - v(vss))
compose peaks_a values $&peak_a0 $&peak_a1 $&peak_a2 $&peak_a3
compose peaks_b values $&peak_b0 $&peak_b1 $&peak_b2 $&peak_b3
let vmax_ga = vecmax(peaks_a)
let vmax_gb = vecmax(peaks_b)
print vmax_lo vmax_vdd vmax_ga vmax_gb
meas tran clk_width trig v(lo0) val=$&half_v rise=10 targ v(lo0) val=$&half_v fall=10
let clk_width_ps = clk_width * 1e12
print clk_width_ps

linearize v(port) v(ref) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(s1) v(s2) i(vs1) i(vs2)
+ v(xdut.xfe.xcore.ga0) v(xdut.xfe.xcore.ga1) v(xdut.xfe.xcore.ga2) v(xdut.xfe.xcore.ga3)
+ v(xdut.xfe.gb0) v(xdut.xfe.gb1) v(xdut.xfe.gb2) v(xdut.xfe.gb3) i(vsup) i(vsup_lo) v(vss)
+ v(xdut.xfe.xcore.x1_0) v(xdut.xfe.x2_0) v(xdut.xfe.xcore.y1_0) v(xdut.xfe.vb2) v(xdut.xfe.vbp)
let port = v(port)
let ref = v(ref)
let out_ip = v(out_ip)
let out_in = v(out_in)
let out_qp = v(out_qp)
let out_qn = v(out_qn)
let s1 = v(s1)
let s2 = v(s2)
let is1 = i(vs1)
let is2 = i(vs2)
let ga0 = v(xdut.xfe.xcore.ga0) - v(vss)
let ga1 = v(xdut.xfe.xcore.ga1) - v(vss)
let ga2 = v(xdut.xfe.xcore.ga2) - v(vss)
let ga3 = v(xdut.xfe.xcore.ga3) - v(vss)
let gb0 = v(xdut.xfe.gb0) - v(vss)
let gb1 = v(xdut.xfe.gb1) - v(vss)
let gb2 = v(xdut.xfe.gb2) - v(vss)
let gb3 = v(xdut.xfe.gb3) - v(vss)
let idd = -i(vsup)
let iddlo = -i(vsup_lo)

* phase 0 levels
let x1 = v(xdut.xfe.xcore.x1_0) - v(vss)
let x2 = v(xdut.xfe.x2_0) - v(vss)
let y1 = v(xdut.xfe.xcore.y1_0) - v(vss)
let z = v(out_ip) - v(vss)
let vb2 = v(xdut.xfe.vb2) - v(vss)
let vbp = v(xdut.xfe.vbp) - v(vss)
let x1_dc = mean(x1)
let x2_dc = mean(x2)
let y1_dc = mean(y1)
let z_dc = mean(z)
let vb2_dc = mean(vb2)
let vbp_dc = mean(vbp)
print x1_dc x2_dc y1_dc z_dc vb2_dc vbp_dc

let emf = 0 * time + emf_v
let vdd = 0 * time + vdd_v
wrdata rx.dat port ref out_ip out_in out_qp out_qn s1 s2 is1 is2 ga0 ga1 ga2 ga3 gb0 gb1 gb2 gb3 idd iddlo
+ x1 x2 y1 z vb2 vbp emf vdd
.endc
.end
