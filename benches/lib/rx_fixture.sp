* the receiver in its bench: package, four-phase clock, RF port, balun and loads
* the deck sets t_lo, t_edge, n_lo, f_rf and emf

.include $ROOT/benches/lib/package.sp

* four-phase bench clock, 50 ohm, width T/4 at VDD/2, n_lo pulses a phase (0 never stops)
* Every phase is held high for the operating point and the first half period, so that
* quad B gives X2 its DC path and the transient starts near its running state. The
* pulses start one period late, which leaves their phase to the RF tone unchanged.
vclk0 c0 h0 pulse(0 {vdd} {1.00 * t_lo} {t_edge} {t_edge} {t_lo / 4 - t_edge} {t_lo} {n_lo})
vclk1 c1 h1 pulse(0 {vdd} {1.25 * t_lo} {t_edge} {t_edge} {t_lo / 4 - t_edge} {t_lo} {n_lo})
vclk2 c2 h2 pulse(0 {vdd} {1.50 * t_lo} {t_edge} {t_edge} {t_lo / 4 - t_edge} {t_lo} {n_lo})
vclk3 c3 h3 pulse(0 {vdd} {1.75 * t_lo} {t_edge} {t_edge} {t_lo / 4 - t_edge} {t_lo} {n_lo})
vhold0 h0 0 pwl(0 {vdd} {t_lo / 2} {vdd} {t_lo / 2 + t_edge} 0)
vhold1 h1 0 pwl(0 {vdd} {t_lo / 2} {vdd} {t_lo / 2 + t_edge} 0)
vhold2 h2 0 pwl(0 {vdd} {t_lo / 2} {vdd} {t_lo / 2 + t_edge} 0)
vhold3 h3 0 pwl(0 {vdd} {t_lo / 2} {vdd} {t_lo / 2 + t_edge} 0)
rclk0 c0 lo0 50
rclk1 c1 lo90 50
rclk2 c2 lo180 50
rclk3 c3 lo270 50

* RF source, port bridge and balun
vrf src 0 dc 0 sin(0 {emf} {f_rf})
xport src port ref rf_port
xbal port s1 s2 balun
vs1 s1 rfa 0
vs2 s2 rfb 0

xdut rfa rfb lo0 lo90 lo180 lo270 out_ip out_qp out_in out_qn vdd vdd_lo vss rx_top

* next stage, on the chip's ground
cl_ip out_ip vss 0.5p
cl_qp out_qp vss 0.5p
cl_in out_in vss 0.5p
cl_qn out_qn vss 0.5p
