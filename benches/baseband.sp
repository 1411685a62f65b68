baseband path of one phase, A1 A2 M3 and bias, wanted-signal drive
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.80
.include build/netlist/a1_amp.spice
.include build/netlist/a2_stage.spice
.include build/netlist/m3_combiner.spice
.include build/netlist/bias.spice

* corners are run by changing the .lib corner, .temp and vdd above
* (ss 1.62 V at -20 C and 85 C, ff 1.98 V at -20 C)

vdd vdd 0 {vdd}
vsup vdd vdd_amp 0
vbias vdd vdd_bias 0

* anti-phase source with the port coupling of the quads
* With x2 open, current injected at x1 reaches x2 as -rp/(rp+rsw) of x1 (-0.66), and each
* node sees rp+rsw (480 ohm). M2 loads x2, so the loaded beta is printed instead.
.param rp=317 rsw=163 lbig=10m
vsig drive 0 dc 0 ac 1
rprim drive prim {rp}
lprim prim 0 {lbig}
lsec1 top ct {lbig}
lsec2 ct bot {lbig}
kpair1 lprim lsec1 0.99999
kpair2 lprim lsec2 0.99999
kpair3 lsec1 lsec2 0.99999
vct ct 0 0
rsw1 top sa {rsw}
rsw2 bot x2 {rsw}
cblock sa x1 10u

xa1 x1 y1 vdd_amp 0 a1_amp
xa2 x1 x2 z vb2 0 fs a2_stage
xm3 y1 z vbp vdd_amp 0 m3_combiner
xbias vb2 vbp fs vdd_bias 0 bias
cload z 0 0.5p
iprobe 0 x1 dc 0 ac 0

.control
set num_threads=1

* noise first, so that every device contribution is kept
noise v(z) vsig lin 1 10meg 10meg 1
let m1_z = onoise.m.xa1.xm1n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xa1.xm1p.msky130_fd_pr__pfet_01v8_lvt^2
let m2_z = onoise.m.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt^2
let m3_z = onoise.m.xm3.xm3a.msky130_fd_pr__nfet_03v3_nvt^2 + onoise.m.xm3.xm3b.msky130_fd_pr__nfet_03v3_nvt^2
+ + onoise.m.xm3.xm3c.msky130_fd_pr__nfet_03v3_nvt^2 + onoise.m.xm3.xm3d.msky130_fd_pr__nfet_03v3_nvt^2
let total_z = onoise_spectrum^2
let gain_z = onoise_spectrum/inoise_spectrum
let m1_share_pct = 100*m1_z/total_z
let m2_share_pct = 100*m2_z/total_z
let m3_share_pct = 100*m3_z/total_z
let m1_in_z = m1_z/gain_z^2
let vn_in_nv = 1e9*inoise_spectrum
echo "m1_share_pct = $&m1_share_pct"
echo "m2_share_pct = $&m2_share_pct"
echo "m3_share_pct = $&m3_share_pct"
echo "vn_in_nv = $&vn_in_nv"
set m1_in_z = "$&m1_in_z"

* m1 noise at y1 alone, the path without cancellation
noise v(y1) vsig lin 1 10meg 10meg 1
let m1_y = onoise.m.xa1.xm1n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xa1.xm1p.msky130_fd_pr__pfet_01v8_lvt^2
let gain_y = onoise_spectrum/inoise_spectrum
let m1_in_y = m1_y/gain_y^2
let m1_cancel_db = 10*log10($m1_in_z/m1_in_y)
echo "m1_cancel_db = $&m1_cancel_db"

save x1 y1 z x2 vb2 vbp vsup#branch vbias#branch
op
let i_phase_ua = vsup#branch*1e6
let i_bias_ua = vbias#branch*1e6
let x2_mv = v(x2)*1000
echo "x1_v = $&v(x1)"
echo "y1_v = $&v(y1)"
echo "z_v = $&v(z)"
echo "x2_mv = $&x2_mv"
echo "vb2_v = $&v(vb2)"
echo "vbp_v = $&v(vbp)"
echo "i_phase_ua = $&i_phase_ua"
echo "i_bias_ua = $&i_bias_ua"

ac lin 1 10meg 10meg
let gain = mag(v(z)/v(x1))
let av1 = mag(v(y1)/v(x1))
let x2_ratio = real(v(x2)/v(x1))
echo "gain_x1_z = $&gain"
echo "av1 = $&av1"
echo "x2_over_x1 = $&x2_ratio"

* current into x1 alone gives beta
alter vsig acmag=0
alter iprobe acmag=1
ac lin 1 10meg 10meg
let beta = real(v(x2)/v(x1))
echo "beta = $&beta"
.endc
.end
