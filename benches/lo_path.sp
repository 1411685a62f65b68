LO path with both switch quads, four-phase 25% bench clock
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* supply, temperature and quad A level follow the corner word above:
* tt 1.80 V 27 C 0.84 V, ss_cold 1.62 V -20 C 0.81 V, ss_hot 1.62 V 85 C 0.81 V, ff_cold 1.98 V -20 C 0.87 V
* (the quad A levels are the A1 trip points read from the nf bench)
.param vdd_lo = 1.80
.temp 27
.param v_a1 = 0.84

.include build/netlist/lo_buffer.spice
.include build/netlist/lo_driver_a.spice
.include build/netlist/lo_driver_b.spice
.include build/netlist/switch_quad_a.spice
.include build/netlist/switch_quad_b.spice

.param f_lo = 2.44e9
.param period = {1/f_lo}
.param t_edge = 20p
.param width = {period/4 - t_edge}

* separate supply pins only to split the power
vbuf vdd_buf 0 {vdd_lo}
vdra vdd_dra 0 {vdd_lo}
vdrb vdd_drb 0 {vdd_lo}

* bench clock
vlo0 lo0_src 0 pulse(0 {vdd_lo} 0 {t_edge} {t_edge} {width} {period})
vlo1 lo1_src 0 pulse(0 {vdd_lo} {period/4} {t_edge} {t_edge} {width} {period})
vlo2 lo2_src 0 pulse(0 {vdd_lo} {period/2} {t_edge} {t_edge} {width} {period})
vlo3 lo3_src 0 pulse(0 {vdd_lo} {3*period/4} {t_edge} {t_edge} {width} {period})
rlo0 lo0_src lo0 50
rlo1 lo1_src lo1 50
rlo2 lo2_src lo2 50
rlo3 lo3_src lo3 50

xbuf0 lo0 b0 vdd_buf 0 lo_buffer
xbuf1 lo1 b1 vdd_buf 0 lo_buffer
xbuf2 lo2 b2 vdd_buf 0 lo_buffer
xbuf3 lo3 b3 vdd_buf 0 lo_buffer
xdra b0 b1 b2 b3 ga0 ga1 ga2 ga3 vdd_dra 0 lo_driver_a
xdrb b0 b1 b2 b3 gb0 gb1 gb2 gb3 vdd_drb 0 lo_driver_b

* estimated wire loads, as in the front-end netlists
cwb0 b0 0 20f
cwb1 b1 0 20f
cwb2 b2 0 20f
cwb3 b3 0 20f
cwga0 ga0 0 54f
cwga1 ga1 0 54f
cwga2 ga2 0 54f
cwga3 ga3 0 54f
cwgb0 gb0 0 8f
cwgb1 gb1 0 8f
cwgb2 gb2 0 8f
cwgb3 gb3 0 8f
cwrfa rfa 0 93f
cwrfb rfb 0 20f

* quad A at the A1 input level
xqa rfa ga0 ga1 ga2 ga3 xa0 xa1 xa2 xa3 0 switch_quad_a
va1 a1_level 0 {v_a1}
rsa rfa a1_level 225
rxa0 xa0 a1_level 1k
rxa1 xa1 a1_level 1k
rxa2 xa2 a1_level 1k
rxa3 xa3 a1_level 1k
cxa0 xa0 0 0.5p
cxa1 xa1 0 0.5p
cxa2 xa2 0 0.5p
cxa3 xa3 0 0.5p

* quad B at ground
xqb rfb gb0 gb1 gb2 gb3 xb0 xb1 xb2 xb3 0 switch_quad_b
rsb rfb 0 225
rxb0 xb0 0 1k
rxb1 xb1 0 1k
rxb2 xb2 0 1k
rxb3 xb3 0 1k
cxb0 xb0 0 0.5p
cxb1 xb1 0 0.5p
cxb2 xb2 0 0.5p
cxb3 xb3 0 0.5p

* held switches for R_sw, 10 mV across phase 0 with its gate at the on level
xqah rfah von 0 0 0 xah a1_level a1_level a1_level 0 switch_quad_a
xqbh rfbh von 0 0 0 xbh 0 0 0 0 switch_quad_b
von von 0 {vdd_lo}
vrah rfah 0 {v_a1 + 5m}
vxah xah 0 {v_a1 - 5m}
vrbh rfbh 0 5m
vxbh xbh 0 -5m

* replicas under the real gate waveform of phase 0, for the effective R_sw
* the copies load nothing, so the LO path sees only its own quads
ega0 ga0_copy 0 ga0 0 1
egb0 gb0_copy 0 gb0 0 1
xqae rfae ga0_copy 0 0 0 xae a1_level a1_level a1_level 0 switch_quad_a
xqbe rfbe gb0_copy 0 0 0 xbe 0 0 0 0 switch_quad_b
vrae rfae 0 {v_a1 + 5m}
vxae xae 0 {v_a1 - 5m}
vrbe rfbe 0 5m
vxbe xbe 0 -5m

.save v(lo0) v(lo1) v(lo2) v(lo3) v(b0) v(b1) v(b2) v(b3)
.save v(ga0) v(ga1) v(ga2) v(ga3) v(gb0) v(gb1) v(gb2) v(gb3)
.save v(rfa) v(rfb) v(xa0) v(xb0)
.save v(xbuf0.s1) v(xbuf0.s2) v(xbuf0.s3) v(xbuf0.s4)
.save v(von) i(vbuf) i(vdra) i(vdrb) i(vlo0) i(vrah) i(vrbh) i(vrae) i(vrbe)

.control
set num_threads=1

op
let rsw_a = 10m/abs(i(vrah))
let rsw_b = 10m/abs(i(vrbh))
set rsw_a_held = $&rsw_a
set rsw_b_held = $&rsw_b

* thresholds: V_on where a held switch passes 225 ohm, V_off where it passes 900 ohm
dc von 0 2 5m
let g_a = abs(i(vrah)) / 10m
let g_b = abs(i(vrbh)) / 10m
meas dc von_a when g_a=4.4444m cross=last
meas dc voff_a when g_a=1.1111m cross=last
meas dc von_b when g_b=4.4444m cross=last
meas dc voff_b when g_b=1.1111m cross=last
set v_on_a = $&von_a
set v_off_a = $&voff_a
set v_on_b = $&von_b
set v_off_b = $&voff_b

tran 0.5p 3.2n 0 1p

let vdd = v(von)[0]
let per = 1/2.44e9
let t0 = 3*per
let t1 = 6*per

* supply power over three whole periods
meas tran ibuf avg i(vbuf) from=$&t0 to=$&t1
meas tran idra avg i(vdra) from=$&t0 to=$&t1
meas tran idrb avg i(vdrb) from=$&t0 to=$&t1
let power_buf_mw = -1e3*vdd*ibuf
let power_dra_mw = -1e3*vdd*idra
let power_drb_mw = -1e3*vdd*idrb
let power_lo_mw = power_buf_mw + power_dra_mw + power_drb_mw
let c_phase_pf = 1e12*power_lo_mw*1e-3/(4*vdd*vdd*2.44e9)

* effective R_sw, conductance averaged over one period and referred to a quarter period
let t_period_end = t0 + per
meas tran iae avg i(vrae) from=$&t0 to=$&t_period_end
meas tran ibe avg i(vrbe) from=$&t0 to=$&t_period_end
let rsw_a_eff = 10m/(4*abs(iae))
let rsw_b_eff = 10m/(4*abs(ibe))

* charge taken by one LO input on its rising edge
let t_edge_end = t0 + 60p
meas tran qin integ i(vlo0) from=$&t0 to=$&t_edge_end
let c_in_ff = 1e15*abs(qin)/vdd

* windows at each quad's V_on and gaps at its V_off, two periods
let on_a = $v_on_a
let off_a = $v_off_a
let on_b = $v_on_b
let off_b = $v_off_b
let lo20 = 0.2*vdd
let hi80 = 0.8*vdd
foreach q a b
  let win_min_$q = 1
  let win_max_$q = 0
  let gap_min_$q = 1
  let edge_max_$q = 0
  let thr = on_$q
  let thr_off = off_$q
  let n = 0
  while n < 9
    let k = n - 4*floor(n/4)
    let td = t0 + n*per/4
    meas tran tr when v(g$q$&k)=$&thr rise=1 td=$&td
    meas tran tf when v(g$q$&k)=$&thr fall=1 td=$&tr
    meas tran tro when v(g$q$&k)=$&thr_off rise=1 td=$&td
    meas tran tfo when v(g$q$&k)=$&thr_off fall=1 td=$&tro
    meas tran r20 when v(g$q$&k)=$&lo20 rise=1 td=$&td
    meas tran r80 when v(g$q$&k)=$&hi80 rise=1 td=$&r20
    meas tran f80 when v(g$q$&k)=$&hi80 fall=1 td=$&r80
    meas tran f20 when v(g$q$&k)=$&lo20 fall=1 td=$&f80
    if n > 0
      let gap = tro - tf_last
      if gap < gap_min_$q
        let gap_min_$q = gap
      end
    end
    if n < 8
      let win = tf - tr
      if win < win_min_$q
        let win_min_$q = win
      end
      if win > win_max_$q
        let win_max_$q = win
      end
      let edge = r80 - r20
      if f20 - f80 > edge
        let edge = f20 - f80
      end
      if edge > edge_max_$q
        let edge_max_$q = edge
      end
    end
    let tf_last = tfo
    let n = n + 1
  end
end

* highest terminal voltage, LO path and switches
let vmax = 0
let vmin = 0
foreach node lo0 lo1 lo2 lo3 b0 b1 b2 b3 ga0 ga1 ga2 ga3 gb0 gb1 gb2 gb3 rfa rfb xa0 xb0 xbuf0.s1 xbuf0.s2 xbuf0.s3 xbuf0.s4
  let top = vecmax(v($node))
  let bottom = vecmin(v($node))
  if top > vmax
    let vmax = top
  end
  if bottom < vmin
    let vmin = bottom
  end
end

echo "v_on_a = $v_on_a"
echo "v_off_a = $v_off_a"
echo "v_on_b = $v_on_b"
echo "v_off_b = $v_off_b"
echo "power_lo_mw = $&power_lo_mw"
echo "power_buffers_mw = $&power_buf_mw"
echo "power_driver_a_mw = $&power_dra_mw"
echo "power_driver_b_mw = $&power_drb_mw"
echo "c_switched_per_phase_pf = $&c_phase_pf"
echo "c_lo_input_ff = $&c_in_ff"
let win_min_a_ps = 1e12*win_min_a
let win_max_a_ps = 1e12*win_max_a
let gap_min_a_ps = 1e12*gap_min_a
let edge_max_a_ps = 1e12*edge_max_a
let win_min_b_ps = 1e12*win_min_b
let win_max_b_ps = 1e12*win_max_b
let gap_min_b_ps = 1e12*gap_min_b
let edge_max_b_ps = 1e12*edge_max_b
echo "window_min_a_ps = $&win_min_a_ps"
echo "window_max_a_ps = $&win_max_a_ps"
echo "gap_min_a_ps = $&gap_min_a_ps"
echo "edge_max_a_ps = $&edge_max_a_ps"
echo "window_min_b_ps = $&win_min_b_ps"
echo "window_max_b_ps = $&win_max_b_ps"
echo "gap_min_b_ps = $&gap_min_b_ps"
echo "edge_max_b_ps = $&edge_max_b_ps"
echo "rsw_a_held_ohm = $rsw_a_held"
echo "rsw_b_held_ohm = $rsw_b_held"
echo "rsw_a_eff_ohm = $&rsw_a_eff"
echo "rsw_b_eff_ohm = $&rsw_b_eff"
echo "v_terminal_max_v = $&vmax"
echo "v_terminal_min_v = $&vmin"
.endc
.end
