receiver input match with pad and ESD capacitance added at both RF pins, whole front end on transistors

.include $ROOT/netlist/rx_top.spice
.include $ROOT/netlist/rx_frontend.spice
.include $ROOT/netlist/rx_core.spice
.include $ROOT/benches/lib/balun.sp
.include $ROOT/benches/lib/port.sp

.param f_rf = {f_lo + f_if}
.param t_lo = {1 / f_lo}
.param t_edge = 20p
.param n_lo = 0
.param p_in_dbm = -50
.param emf = {sqrt(8 * 50 * 1e-3 * pwr(10, p_in_dbm / 10))}
.param c_pad = 0
.csparam c_pad_v = {c_pad}

.include $ROOT/benches/lib/rx_fixture.sp

* added at each pin to the chip's ground; a zero value is kept off the matrix
cpad_a rfa vss {max(c_pad, 1e-18)}
cpad_b rfb vss {max(c_pad, 1e-18)}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7
save v(port) v(ref) v(s1) v(s2) i(vs1) i(vs2)
tran 2p 160n 60n 8p

* read window: the last 100 ns, whole periods of f_lo, f_rf and f_if
linearize v(port) v(ref) v(s1) v(s2) i(vs1) i(vs2)
let port = v(port)
let ref = v(ref)
let s1 = v(s1)
let s2 = v(s2)
let is1 = i(vs1)
let is2 = i(vs2)
let c_pad_ff = c_pad_v * 1e15
print c_pad_ff
wrdata pad_s11.dat port ref s1 s2 is1 is2
.endc
.end
