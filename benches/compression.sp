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

* replicas of phase 0's M2, M3 and MPZ on copies of its node levels, for their currents.
* The extracted core renumbers its devices, so they cannot be probed by name. MPZ is off
* in the M3 replica (vbp at vdd), M3 in the MPZ replica (gate at 0 V).
e_rep_x1 rep_x1 0 xdut.xfe.xcore.x1_0 vss 1
e_rep_x2 rep_x2 0 xdut.xfe.x2_0 vss 1
e_rep_y1 rep_y1 0 xdut.xfe.xcore.y1_0 vss 1
e_rep_z rep_z 0 out_ip vss 1
e_rep_vb2 rep_vb2 0 xdut.xfe.vb2 vss 1
e_rep_vbp rep_vbp 0 xdut.xfe.vbp vss 1
e_rep_fs rep_fs 0 xdut.xfe.fs vss 1
e_rep_vdd rep_vdd 0 vdd vss 1
v_rep_m2 rep_z rep_z_m2 0
xrep_m2 rep_x1 rep_x2 rep_z_m2 rep_vb2 0 rep_fs a2_stage
v_rep_m3 rep_z rep_z_m3 0
xrep_m3 rep_y1 rep_z_m3 rep_vdd rep_vdd 0 m3_combiner
v_rep_mpz rep_z rep_z_mpz 0
xrep_mpz 0 rep_z_mpz rep_vbp rep_vdd 0 m3_combiner

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vss) v(xdut.xfe.xcore.x1_0) v(xdut.xfe.x2_0)
+ v(xdut.xfe.xcore.y1_0) v(xdut.xfe.vb2) v(xdut.xfe.vbp)
+ i(v_rep_m2) i(v_rep_m3) i(v_rep_mpz) v(xrep_m2.g)

* large tone first, then the small-signal reference
tran 2p 160n 60n 8p
* phase 0 levels and currents over the read window
let lv_x1 = v(xdut.xfe.xcore.x1_0) - v(vss)
let lv_y1 = v(xdut.xfe.xcore.y1_0) - v(vss)
let lv_z = v(out_ip) - v(vss)
let lv_x2 = v(xdut.xfe.x2_0) - v(vss)
let lv_vb2 = v(xdut.xfe.vb2) - v(vss)
let lv_g2 = v(xrep_m2.g)
let id_m2 = i(v_rep_m2)
let id_m3 = -i(v_rep_m3)
let id_mpz = -i(v_rep_mpz)
meas tran large_avg_x1 avg lv_x1 from=60n to=160n
let large_x1_mv = large_avg_x1 * 1e3
meas tran large_avg_y1 avg lv_y1 from=60n to=160n
let large_y1_mv = large_avg_y1 * 1e3
meas tran large_avg_z avg lv_z from=60n to=160n
let large_z_mv = large_avg_z * 1e3
meas tran large_avg_x2 avg lv_x2 from=60n to=160n
let large_x2_mv = large_avg_x2 * 1e3
meas tran large_avg_vb2 avg lv_vb2 from=60n to=160n
let large_vb2_mv = large_avg_vb2 * 1e3
meas tran large_avg_g2 avg lv_g2 from=60n to=160n
let large_g2_mv = large_avg_g2 * 1e3
meas tran large_avg_m2 avg id_m2 from=60n to=160n
meas tran large_least_m2 min id_m2 from=60n to=160n
let large_i_m2_ua = large_avg_m2 * 1e6
let large_i_m2_min_ua = large_least_m2 * 1e6
meas tran large_avg_m3 avg id_m3 from=60n to=160n
meas tran large_least_m3 min id_m3 from=60n to=160n
let large_i_m3_ua = large_avg_m3 * 1e6
let large_i_m3_min_ua = large_least_m3 * 1e6
meas tran large_avg_mpz avg id_mpz from=60n to=160n
meas tran large_least_mpz min id_mpz from=60n to=160n
let large_i_mpz_ua = large_avg_mpz * 1e6
let large_i_mpz_min_ua = large_least_mpz * 1e6
print large_x1_mv large_y1_mv large_z_mv large_x2_mv large_vb2_mv large_g2_mv large_i_m2_ua large_i_m2_min_ua large_i_m3_ua large_i_m3_min_ua large_i_mpz_ua large_i_mpz_min_ua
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
* phase 0 levels and currents over the read window
let lv_x1 = v(xdut.xfe.xcore.x1_0) - v(vss)
let lv_y1 = v(xdut.xfe.xcore.y1_0) - v(vss)
let lv_z = v(out_ip) - v(vss)
let lv_x2 = v(xdut.xfe.x2_0) - v(vss)
let lv_vb2 = v(xdut.xfe.vb2) - v(vss)
let lv_g2 = v(xrep_m2.g)
let id_m2 = i(v_rep_m2)
let id_m3 = -i(v_rep_m3)
let id_mpz = -i(v_rep_mpz)
meas tran small_avg_x1 avg lv_x1 from=60n to=160n
let small_x1_mv = small_avg_x1 * 1e3
meas tran small_avg_y1 avg lv_y1 from=60n to=160n
let small_y1_mv = small_avg_y1 * 1e3
meas tran small_avg_z avg lv_z from=60n to=160n
let small_z_mv = small_avg_z * 1e3
meas tran small_avg_x2 avg lv_x2 from=60n to=160n
let small_x2_mv = small_avg_x2 * 1e3
meas tran small_avg_vb2 avg lv_vb2 from=60n to=160n
let small_vb2_mv = small_avg_vb2 * 1e3
meas tran small_avg_g2 avg lv_g2 from=60n to=160n
let small_g2_mv = small_avg_g2 * 1e3
meas tran small_avg_m2 avg id_m2 from=60n to=160n
meas tran small_least_m2 min id_m2 from=60n to=160n
let small_i_m2_ua = small_avg_m2 * 1e6
let small_i_m2_min_ua = small_least_m2 * 1e6
meas tran small_avg_m3 avg id_m3 from=60n to=160n
meas tran small_least_m3 min id_m3 from=60n to=160n
let small_i_m3_ua = small_avg_m3 * 1e6
let small_i_m3_min_ua = small_least_m3 * 1e6
meas tran small_avg_mpz avg id_mpz from=60n to=160n
meas tran small_least_mpz min id_mpz from=60n to=160n
let small_i_mpz_ua = small_avg_mpz * 1e6
let small_i_mpz_min_ua = small_least_mpz * 1e6
print small_x1_mv small_y1_mv small_z_mv small_x2_mv small_vb2_mv small_g2_mv small_i_m2_ua small_i_m2_min_ua small_i_m3_ua small_i_m3_min_ua small_i_mpz_ua small_i_mpz_min_ua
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
