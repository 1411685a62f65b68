out-of-band two-tone test, whole receiver on transistors, blockers at LO +80 and +159 MHz

.include $ROOT/netlist/rx_top.spice
.include $ROOT/netlist/rx_frontend.spice
.include $ROOT/netlist/rx_core.spice
.include $ROOT/benches/lib/balun.sp

* IM3 of the blockers (2 f1 - f2) falls 1 MHz above the LO, beside the pilot
.param if_tone1 = 80e6
.param if_tone2 = 159e6
.param if_pilot = 3e6
.param p_tone_dbm = -20
.param p_pilot_dbm = -50

.param f_rf = {f_lo + if_pilot}
.param t_lo = {1 / f_lo}
.param t_edge = 20p
.param n_lo = 0
.param emf = {sqrt(8 * 50 * 1e-3 * pwr(10, p_pilot_dbm / 10))}
.param emf_tone = {sqrt(8 * 50 * 1e-3 * pwr(10, p_tone_dbm / 10))}
.csparam p_tone_v = {p_tone_dbm}
.csparam p_pilot_v = {p_pilot_dbm}
.csparam if_tone1_v = {if_tone1}
.csparam if_tone2_v = {if_tone2}
.csparam if_pilot_v = {if_pilot}

* the fixture's source carries the pilot, and this port puts both blockers in series with it
.subckt rf_port src port ref
vtone1 src tone1 sin(0 {emf_tone} {f_lo + if_tone1})
vtone2 tone1 tone2 sin(0 {emf_tone} {f_lo + if_tone2})
rsrc tone2 port 50
rref1 tone2 ref 50
rref2 ref 0 50
.ends rf_port

.include $ROOT/benches/lib/rx_fixture.sp

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7
save v(out_ip) v(out_in) v(out_qp) v(out_qn)

* read window: 1 us after 60 ns of settling, whole periods of every tone and of the 1 MHz grid
tran 2p 1060n 60n 8p

linearize v(out_ip) v(out_in) v(out_qp) v(out_qn)
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata two_tone.dat out_i out_q

let p_tone_dbm = p_tone_v
let p_pilot_dbm = p_pilot_v
let if_tone1_hz = if_tone1_v
let if_tone2_hz = if_tone2_v
let if_pilot_hz = if_pilot_v
print p_tone_dbm p_pilot_dbm if_tone1_hz if_tone2_hz if_pilot_hz
.endc
.end
