receiver gain compression, in-band tone at p_comp_dbm against a small-signal reference

.include $ROOT/netlist/rx_top.spice
.include $ROOT/netlist/rx_frontend.spice
.include $ROOT/netlist/rx_core.spice
.include $ROOT/benches/lib/balun.sp
.include $ROOT/benches/lib/port.sp

.param f_rf = {f_lo + f_if}
.param t_lo = {1 / f_lo}
.param t_edge = 20p
.param n_lo = 0
.param p_small_dbm = -60
.param p_in_dbm = {p_comp_dbm}
.param emf = {sqrt(8 * 50 * 1e-3 * pwr(10, p_in_dbm / 10))}
.csparam emf_large_v = {emf}
.csparam emf_small_v = {sqrt(8 * 50 * 1e-3 * pwr(10, p_small_dbm / 10))}
.csparam p_small_v = {p_small_dbm}

.include $ROOT/benches/lib/rx_fixture.sp

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vss) v(xdut.xfe.xcore.x1_0) v(xdut.xfe.x2_0)
+ v(xdut.xfe.xcore.y1_0) v(xdut.xfe.vb2) v(xdut.xfe.vbp)

* large tone first, then the small-signal reference
tran 2p 160n 60n 8p
linearize v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vss) v(xdut.xfe.xcore.x1_0) v(xdut.xfe.x2_0)
+ v(xdut.xfe.xcore.y1_0) v(xdut.xfe.vb2) v(xdut.xfe.vbp)
let out_ip = v(out_ip)
let out_in = v(out_in)
let out_qp = v(out_qp)
let out_qn = v(out_qn)
let x1 = v(xdut.xfe.xcore.x1_0) - v(vss)
let x2 = v(xdut.xfe.x2_0) - v(vss)
let y1 = v(xdut.xfe.xcore.y1_0) - v(vss)
let z = v(out_ip) - v(vss)
let vb2 = v(xdut.xfe.vb2) - v(vss)
let vbp = v(xdut.xfe.vbp) - v(vss)
let emf = 0 * time + emf_large_v
wrdata comp_large.dat out_ip out_in out_qp out_qn x1 x2 y1 z vb2 vbp emf

alterparam p_in_dbm = $&p_small_v
reset
tran 2p 160n 60n 8p
linearize v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vss) v(xdut.xfe.xcore.x1_0) v(xdut.xfe.x2_0)
+ v(xdut.xfe.xcore.y1_0) v(xdut.xfe.vb2) v(xdut.xfe.vbp)
let out_ip = v(out_ip)
let out_in = v(out_in)
let out_qp = v(out_qp)
let out_qn = v(out_qn)
let x1 = v(xdut.xfe.xcore.x1_0) - v(vss)
let x2 = v(xdut.xfe.x2_0) - v(vss)
let y1 = v(xdut.xfe.xcore.y1_0) - v(vss)
let z = v(out_ip) - v(vss)
let vb2 = v(xdut.xfe.vb2) - v(vss)
let vbp = v(xdut.xfe.vbp) - v(vss)
let emf = 0 * time + emf_small_v
wrdata comp_small.dat out_ip out_in out_qp out_qn x1 x2 y1 z vb2 vbp emf
.endc
.end
