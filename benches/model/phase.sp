one baseband phase and the switch quads, port tables and capacitances for the receiver model

.csparam f_if_v = {f_if}

vdd vdd 0 {vdd}

* quiescent phase
* x1 is driven by the cell alone, as in the receiver. x2 returns M2's current through
* r_return, quad B's mean switch resistance and its share of the balun's half winding,
* which the measurement code sets.
xbias vb2 vbp fs vdd 0 bias
xa1 x1 y1 vdd 0 a1_amp
xa2 x1 x2 z vb2 0 fs a2_stage
xm3 y1 z vbp vdd 0 m3_combiner
rx2 x2 0 {r_return}
cz z 0 0.5p

* quiescent levels, copied so that the cells below do not load the phase
ex1 x1_h 0 x1 0 1
ey1 y1_h 0 y1 0 1
ex2 x2_h 0 x2 0 1
ez z_h 0 z 0 1
evb2 vb2_h 0 vb2 0 1
evbp vbp_h 0 vbp 0 1
efs fs_h 0 fs 0 1

* cells under test, each port held at its quiescent level plus the voltage of v_PORT;
* the current into a port is -i(v_PORT)
v_a1_x a1_x x1_h dc 0 ac 0
v_a1_y a1_y y1_h dc 0 ac 0
xa1_t a1_x a1_y vdd 0 a1_amp

v_a2_x1 a2_x1 x1_h dc 0 ac 0
v_a2_x2 a2_x2 x2_h dc 0 ac 0
v_a2_z a2_z z_h dc 0 ac 0
v_a2_vb2 a2_vb2 vb2_h dc 0
xa2_t a2_x1 a2_x2 a2_z a2_vb2 0 fs_h a2_stage

v_m3_y m3_y y1_h dc 0 ac 0
v_m3_z m3_z z_h dc 0 ac 0
xm3_t m3_y m3_z vbp_h vdd 0 m3_combiner

* quads with every gate at 0 V and their nodes at the running levels: quad A's at the
* X1 level, where the native switches are off, and quad B's at the X2 level
v_qa_rf qa_rf x1_h dc 0 ac 0
v_qa_x qa_x x1_h dc 0 ac 0
xqa_t qa_rf 0 0 0 0 qa_x x1_h x1_h x1_h 0 switch_quad_a
v_qb_rf qb_rf x2_h dc 0 ac 0
v_qb_x qb_x x2_h dc 0 ac 0
xqb_t qb_rf 0 0 0 0 qb_x x2_h x2_h x2_h 0 switch_quad_b

* c_in holds rx_top's C_in device, which the measurement code adds to the cells
v_cin cin 0 dc 0 ac 0
xcin_t cin 0 c_in

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7

* quiescent point
op
let x1_q = v(x1)
let y1_q = v(y1)
let x2_q = v(x2)
let z_q = v(z)
let vb2_q = v(vb2)
let vbp_q = v(vbp)
let fs_q = v(fs)
print x1_q y1_q x2_q z_q vb2_q vbp_q fs_q
print x1_q y1_q x2_q z_q vb2_q vbp_q > quiescent.txt

* a1_amp port currents on (x, y)
dc v_a1_x -60m 60m 10m v_a1_y -0.45 0.45 50m
let x = v(a1_x) - v(x1_h)
let y = v(a1_y) - v(y1_h)
let i_x = -i(v_a1_x)
let i_y = -i(v_a1_y)
wrdata a1.dat x y i_x i_y

* m3_combiner current into z on (y, z)
dc v_m3_y -0.1 0.1 12.5m v_m3_z -0.15 0.15 12.5m
let y = v(m3_y) - v(y1_h)
let z = v(m3_z) - v(z_h)
let i_z = -i(v_m3_z)
wrdata m3.dat y z i_z

* a2_stage current into z on (gate, x2), the gate set through vb2
dc v_a2_vb2 -0.06 0.06 5m v_a2_x2 -0.04 0.04 5m
let g = v(a2_vb2) - v(vb2_h)
let s = v(a2_x2) - v(x2_h)
let i_z = -i(v_a2_z)
wrdata a2.dat g s i_z

dc v_a2_z -0.15 0.15 10m
let z = v(a2_z) - v(z_h)
let i_z = -i(v_a2_z)
wrdata a2_z.dat z i_z

* wide grids, kept as tables for the large-signal runs; M2's on (gate, drain), where it
* leaves saturation as z swings down. They reach the rails, because the P1dB sweep at the
* cold corners passes -10 dBm before the gain has fallen 1 dB.
dc v_a1_x -0.6 0.6 10m v_a1_y -0.95 0.95 50m
let x = v(a1_x) - v(x1_h)
let y = v(a1_y) - v(y1_h)
let i_x = -i(v_a1_x)
let i_y = -i(v_a1_y)
wrdata a1_wide.dat x y i_x i_y
dc v_m3_y -0.96 0.96 30m v_m3_z -0.7 1.4 25m
let y = v(m3_y) - v(y1_h)
let z = v(m3_z) - v(z_h)
let i_z = -i(v_m3_z)
wrdata m3_wide.dat y z i_z
dc v_a2_vb2 -1.0 1.0 25m v_a2_z -1.2 1.9 25m
let g = v(a2_vb2) - v(vb2_h)
let z = v(a2_z) - v(z_h)
let i_z = -i(v_a2_z)
wrdata a2_wide.dat g z i_z

* self-admittance of each port at 100 MHz, the other ports held
set dat = .dat
foreach port a1_x a1_y a2_x1 a2_x2 a2_z m3_y m3_z qa_x qa_rf qb_x qb_rf cin
  alter v_$port acmag = 1
  ac lin 1 100meg 100meg
  let v_re = real(v($port))
  let v_im = imag(v($port))
  let i_re = real(-i(v_$port))
  let i_im = imag(-i(v_$port))
  wrdata ac_$port$dat v_re v_im i_re i_im
  alter v_$port acmag = 0
end

* M2's gate coupling: current into z against x1 at f_if
alter v_a2_x1 acmag = 1
ac lin 1 $&f_if_v $&f_if_v
let v_re = real(v(a2_x1))
let v_im = imag(v(a2_x1))
let i_re = real(-i(v_a2_z))
let i_im = imag(-i(v_a2_z))
wrdata ac_kc.dat v_re v_im i_re i_im
.endc
.end
