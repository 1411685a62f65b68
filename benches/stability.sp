a1 loop gain, phase 0 held off and phase 1 held on, all loads present

* the A1 loop closes inside a1_amp, so no series probe can be placed in it.
* Two current injections at x and y give the cell's own y-parameters and those of
* everything around it, from which the return ratio of the inverter transconductance
* (the non-reciprocal part of the cell) is formed.

vdd vdd 0 {vdd}

* baseband view of the port, about 4 (R_a + R_sw) at each quad
* C_in is replaced by a large block because at baseband it would open the source;
* the inductor stands for quad B's DC return through the balun center tap.
cblock rf s1 1u
rs1 s1 0 1k
rs2 s2 0 1k
lct s2 0 10m
vg0 g0 0 0
vg1 g1 0 {vdd}
vg2 g2 0 0
vg3 g3 0 0
xquada rf g0 g1 g2 g3 x1_0 x1_1 x1_2 x1_3 0 switch_quad_a
xquadb s2 g0 g1 g2 g3 x2_0 x2_1 x2_2 x2_3 0 switch_quad_b
xbias vb2 vbp fs vdd 0 bias

* phases under test, with probes at the a1_amp ports
vpx0 x1_0 xc0 0
vpy0 y1_0 yc0 0
iix0 0 x1_0 dc 0 ac 0
iiy0 0 y1_0 dc 0 ac 0
xa1_0 xc0 yc0 vdd 0 a1_amp
vpx1 x1_1 xc1 0
vpy1 y1_1 yc1 0
iix1 0 x1_1 dc 0 ac 0
iiy1 0 y1_1 dc 0 ac 0
xa1_1 xc1 yc1 vdd 0 a1_amp
xa1_2 x1_2 y1_2 vdd 0 a1_amp
xa1_3 x1_3 y1_3 vdd 0 a1_amp

* loads of every phase
xa2_0 x1_0 x2_0 z0 vb2 0 fs a2_stage
xa2_1 x1_1 x2_1 z1 vb2 0 fs a2_stage
xa2_2 x1_2 x2_2 z2 vb2 0 fs a2_stage
xa2_3 x1_3 x2_3 z3 vb2 0 fs a2_stage
xm3_0 y1_0 z0 vbp vdd 0 m3_combiner
xm3_1 y1_1 z1 vbp vdd 0 m3_combiner
xm3_2 y1_2 z2 vbp vdd 0 m3_combiner
xm3_3 y1_3 z3 vbp vdd 0 m3_combiner
cz0 z0 0 0.5p
cz1 z1 0 0.5p
cz2 z2 0 0.5p
cz3 z3 0 0.5p

.control
set num_threads=1
save x1_0 y1_0 x1_1 y1_1 vpx0#branch vpy0#branch vpx1#branch vpy1#branch

* injection at x
alter iix0 acmag=1
alter iix1 acmag=1
ac dec 20 1k 10g
* injection at y
alter iix0 acmag=0
alter iix1 acmag=0
alter iiy0 acmag=1
alter iiy1 acmag=1
ac dec 20 1k 10g

* return ratio from the two runs: phase 0 held off, phase 1 held on
foreach phase 0 1
  let vx1 = ac1.v(x1_$phase)
  let vy1 = ac1.v(y1_$phase)
  let vx2 = ac2.v(x1_$phase)
  let vy2 = ac2.v(y1_$phase)
  let ix1 = ac1.vpx{$phase}#branch
  let iy1 = ac1.vpy{$phase}#branch
  let ix2 = ac2.vpx{$phase}#branch
  let iy2 = ac2.vpy{$phase}#branch
  let det = vx1*vy2 - vx2*vy1
  let g = (iy1*vy2 - iy2*vy1 + ix1*vx2 - ix2*vx1)/det
  let r11 = vy2/det
  let r12 = -vx2/det
  let r21 = -vy1/det - g
  let r22 = vx1/det
  let loop_$phase = -g*r12/(r11*r22 - r12*r21)
end
let loop_off = loop_0
let loop_on = loop_1

* figures
let mag_off = abs(loop_off)
let ph_off = 180/pi*cph(loop_off)
let mag_on = abs(loop_on)
let ph_on = 180/pi*cph(loop_on)
let t0_db = db(mag_off[0])
let t0_on_db = db(mag_on[0])
echo "t0_db = $&t0_db"
echo "t0_on_db = $&t0_on_db"
meas ac fc when mag_off=1 fall=1
if fc > 0
  meas ac ph_fc find ph_off at=fc
  let pm_deg = 180 + ph_fc
  let fc_mhz = fc/1e6
  echo "fc_mhz = $&fc_mhz"
  echo "pm_deg = $&pm_deg"
end
if mag_on[0] > 1
  meas ac fc_on when mag_on=1 fall=1
  meas ac ph_fc_on find ph_on at=fc_on
  let pm_on_deg = 180 + ph_fc_on
  echo "pm_on_deg = $&pm_on_deg"
else
  let t0_on = mag_on[0]
  echo "t0_on = $&t0_on"
end
.endc
.end
