receiver with its LO stopped low partway, gate and supply peaks and the supply ringing

.include $ROOT/netlist/rx_top.spice
.include $ROOT/netlist/rx_frontend.spice
.include $ROOT/netlist/rx_core.spice
.include $ROOT/benches/lib/balun.sp
.include $ROOT/benches/lib/port.sp

.param f_rf = {f_lo + f_if}
.param t_lo = {1 / f_lo}
.param t_edge = 20p
.param emf = 0

* 100 pulses a phase, so the last falling edge of phase 270 is at 101 periods
.param n_lo = 100
.csparam t_stop_v = {(n_lo + 1) * t_lo}
.csparam t_read_v = 20n
.csparam vdd_v = {vdd}

.include $ROOT/benches/lib/rx_fixture.sp

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7
save v(xdut.xfe.xcore.ga0) v(xdut.xfe.xcore.ga1) v(xdut.xfe.xcore.ga2) v(xdut.xfe.xcore.ga3)
+ v(xdut.xfe.gb0) v(xdut.xfe.gb1) v(xdut.xfe.gb2) v(xdut.xfe.gb3) v(vdd) v(vdd_lo) v(vss)
tran 2p 80n 0 8p

* against the chip's vss, on the simulator's own time points
let ga0 = v(xdut.xfe.xcore.ga0) - v(vss)
let ga1 = v(xdut.xfe.xcore.ga1) - v(vss)
let ga2 = v(xdut.xfe.xcore.ga2) - v(vss)
let ga3 = v(xdut.xfe.xcore.ga3) - v(vss)
let gb0 = v(xdut.xfe.gb0) - v(vss)
let gb1 = v(xdut.xfe.gb1) - v(vss)
let gb2 = v(xdut.xfe.gb2) - v(vss)
let gb3 = v(xdut.xfe.gb3) - v(vss)
let rail = v(vdd) - v(vss)
let rail_lo = v(vdd_lo) - v(vss)
let vdd = 0 * time + vdd_v
let tread = 0 * time + t_read_v
let tstop = 0 * time + t_stop_v
wrdata lo_stop.dat ga0 ga1 ga2 ga3 gb0 gb1 gb2 gb3 rail rail_lo vdd tread tstop
.endc
.end
